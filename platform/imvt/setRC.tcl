# The layer and via RC of the sky130hd platform, which shares our metal stack.
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
