# A tour has no clock net, and CTS stops with RSZ-0110 on a library without a clock buffer even
# then, so it is left out.
rename clock_tree_synthesis ""
proc clock_tree_synthesis {args} {
    puts "clock_tree_synthesis left out: the tour has no clock net"
}
