# ---------------------------------------------------------------------------
# antenna_track.tcl   Known-answer layout for the antenna check
# ---------------------------------------------------------------------------
# Draws CASE_GATES minimum nfets, each gate reached only by its own 100 um
# metal1 track: a ratio near 1150 against the limit of 400. CASE_DIODE puts
# an n-diffusion on each track's far end, which raises the limit to 3000.
# The layout goes to CASE_OUT.

set gates [expr {[info exists ::env(CASE_GATES)] ? $::env(CASE_GATES) : 1}]
set diode [info exists ::env(CASE_DIODE)]

cellname create antenna_track
load antenna_track

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

for {set gate 0} {$gate < $gates} {incr gate} {
    set y [expr {$gate * 5.0}]

    # nfet, poly across n-diffusion
    rect ndiffusion 0 $y 1.2 [expr {$y + 0.42}]
    rect polysilicon 0.525 [expr {$y - 0.5}] 0.675 [expr {$y + 1.2}]
    rect nfet 0.525 $y 0.675 [expr {$y + 0.42}]
    rect ndcontact 0.1 [expr {$y + 0.1}] 0.4 [expr {$y + 0.32}]
    rect ndcontact 0.8 [expr {$y + 0.1}] 1.1 [expr {$y + 0.32}]

    # gate contact and track
    rect polysilicon 0.35 [expr {$y + 1.0}] 0.85 [expr {$y + 1.5}]
    rect pcontact 0.45 [expr {$y + 1.1}] 0.75 [expr {$y + 1.4}]
    rect locali 0.35 [expr {$y + 1.0}] 0.85 [expr {$y + 1.5}]
    rect viali 0.515 [expr {$y + 1.165}] 0.685 [expr {$y + 1.335}]
    rect metal1 0.35 [expr {$y + 1.0}] 100.0 [expr {$y + 1.5}]

    # diode at the far end
    if {$diode} {
        rect ndiffusion 99.0 [expr {$y + 2.0}] 100.0 [expr {$y + 3.0}]
        rect ndcontact 99.3 [expr {$y + 2.3}] 99.7 [expr {$y + 2.7}]
        rect locali 99.0 [expr {$y + 1.0}] 100.0 [expr {$y + 3.0}]
        rect viali 99.415 [expr {$y + 1.165}] 99.585 [expr {$y + 1.335}]
    }
}

select top cell
puts "antenna_track: $gates gates"
gds write $::env(CASE_OUT)
quit -noprompt
