# SKY130 device cells

# Draw one device with its bare tap ring and stream it out
proc draw_device {cell model w l nf gds_dir} {
    # The ring carries no metal because the generator's ring vias clash at
    # the corners (mcon.2, met1.1). The layout script contacts the ring itself.
    # The wider tap spacing keeps the HVNTM of neighbouring instances 0.7 um apart.
    set overrides [list w $w l $l nf $nf m 1 guard 1 full_metal 1 \
        glc 1 grc 1 gtc 1 gbc 1 topc 1 botc 1 \
        viasrc 100 viadrn 100 viagate 100 \
        viagl 0 viagr 0 viagt 0 viagb 0 diff_tap_space 0.40]
    set parameters [dict merge [sky130::${model}_defaults] $overrides]

    # Draw into a fresh cell
    load $cell -silent
    select top cell
    erase *
    box values 0 0 0 0
    sky130::${model}_draw $parameters

    # Stream out
    save $cell
    gds write [file join $gds_dir ${cell}.gds]
}

# Draw one thick-oxide switch device
proc draw_switch_device {cell kind w l nf gds_dir} {
    set model sky130_fd_pr__${kind}_g5v0d10v5
    draw_device $cell $model $w $l $nf $gds_dir
    puts stdout "switch device $cell: $model w=$w l=$l nf=$nf written"
}

# Draw every switch variant in device_list and every other variant in model_list,
# set by the caller with gds_dir
if {[info exists device_list]} {
    foreach device $device_list {
        lassign $device cell kind w l nf
        draw_switch_device $cell $kind $w $l $nf $gds_dir
    }
}
if {[info exists model_list]} {
    foreach device $model_list {
        lassign $device cell model w l nf
        draw_device $cell $model $w $l $nf $gds_dir
        puts stdout "device $cell: $model w=$w l=$l nf=$nf written"
    }
}
quit -noprompt
