# li1, met1 and met2 tracks from the row template, the upper metals at their tech LEF pitch.
source [file join $::env(PLATFORM_DIR) .. .. tech template.tcl]

foreach layer {li1 met1 met2} key {li_track met1_track met2_track} {
    lassign [dict get $imvt::row ${key}_x] x_offset x_pitch
    lassign [dict get $imvt::row ${key}_y] y_offset y_pitch
    make_tracks $layer -x_offset $x_offset -x_pitch $x_pitch -y_offset $y_offset -y_pitch $y_pitch
}
foreach layer {met3 met4 met5} {
    make_tracks $layer
}
