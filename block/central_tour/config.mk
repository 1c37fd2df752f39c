export DESIGN_NAME = central_tour
include $(dir $(lastword $(MAKEFILE_LIST)))../tour.mk
