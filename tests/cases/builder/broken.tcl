proc imvt::cell::broken {name drive devices} {
    ::imvt::frame [dict get $::imvt::row site_width] {} logic
    ::imvt::fail width "$name stops here on purpose, after its frame is painted"
}
