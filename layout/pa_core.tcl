# pa_core drawn with the kit's own device generators (the sky130::*_draw procedures of
# the kit's Magic Tcl), wired by hand. `make layout` runs it in build/layout, where it writes
# pa_core.gds.
# Units are um; y grows upward. Floorplan, left to right:
#   driver: three columns of the driver under three of its cascode, drv_mid a strap between
#   cascode gate supply: rectifier, clamp stack and bleed, under and beside the vcas strap
#   switch row under cascode row, ten columns at one pitch, mid a wide strap between them;
#   the drain bus on metal4 over the cascode, the bank row over the bus
#   bank: seven units drawn alike in a row with a shorted dummy at each end

drc off
snap internal
load pa_core
set ndev 0

# a rectangle of one layer, corners given as expressions of the caller's variables
proc R {layer args} {
    set c {}
    foreach a $args { lappend c [expr {round([uplevel 1 [list expr $a]] * 200) / 200.0}] }
    lassign $c x0 y0 x1 y1
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}
# a contact with its two metals drawn 0.06 past it, so every enclosure holds
proc V {type args} {
    set c {}
    foreach a $args { lappend c [uplevel 1 [list expr $a]] }
    lassign $c x0 y0 x1 y1
    set metals [dict get {mcon {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $type]
    foreach m $metals { R $m $x0-0.06 $y0-0.06 $x1+0.06 $y1+0.06 }
    R $type $x0 $y0 $x1 $y1
}
# one device from the kit's generator, its boundary's lower left corner at x y
proc D {type x y args} {
    set p [sky130::${type}_defaults]
    foreach {k v} $args { dict set p $k $v }
    set x [expr {round([uplevel 1 [list expr $x]] * 200) / 200.0}]
    set y [expr {round([uplevel 1 [list expr $y]] * 200) / 200.0}]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$type d[incr ::ndev] {*}$p
}
proc LABEL {name layer args} {
    set c {}
    foreach a $args { lappend c [uplevel 1 [list expr $a]] }
    lassign $c x0 y0 x1 y1
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name center $layer
    if {![string match *_plate $name]} { port make }
}
# strip k of a device at x: 0.23 wide metal1 over each source and drain
proc sx {x k pitch off} { expr {[expr $x] + $off + $k * $pitch + 0.115} }
# via1 on every strip of one parity, from y0 to y1
proc strips {x nf pitch off parity y0 y1} {
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set c [sx $x $k $pitch $off]
        V via1 $c-0.13 $y0 $c+0.13 $y1
    }
}
# via2 between strips of one parity (no via1 there), from y0 to y1
proc strips2 {x nf pitch off parity y0 y1 {type via2}} {
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set c [sx $x $k $pitch $off]
        V $type $c-0.16 $y0 $c+0.16 $y1
    }
}
# tap ring ties: local interconnect from a ring edge down to a ground bus, and the bus
proc bus {x0 x1 y} {
    # tap diffusion with contacts, metal1 and metal2, its top edge at y
    R psd $x0 $y-1.3 $x1 $y
    R li $x0 $y-1.3 $x1 $y
    R psc $x0+0.2 $y-1.2 $x1-0.2 $y-0.95
    V mcon $x0+0.2 $y-0.7 $x1-0.2 $y-0.53
    V via1 $x0+0.2 $y-0.37 $x1-0.2 $y-0.11
    R m1 $x0+0.1 $y-0.8 $x1-0.1 $y-0.1
}

# pitches and offsets of the generators: HV fingers l 0.5 at 0.79, strips from 0.555;
# the switch's fingers l 0.15 at 0.48, strips from 0.455
set HP 0.79 ; set HO 0.555
set LP 0.48 ; set LO 0.455
set C 7.9           ;# one column: ten cascode fingers over twelve switch fingers
set YD 2.5          ;# driver
set YC [expr {$YD + 11.62 + 1.2}]   ;# cascode row: driver cascode, rectifier, clamp, cascode
set YS [expr {$YC - 1.2 - 6.57}]    ;# switch row
set XD 0.0
set XR [expr {1.34 + 30 * $HP + 1.0}]   ;# rectifier, one um from the driver
set XK [expr {$XR + 2.53 + 1.0}]    ;# clamp
set XK1 [expr {$XK + 4.5 + 1.6}]    ;# clamp diodes, LV, one um lower than the cascode row
set XK2 [expr {$XK1 + 2.1 + 1.0}]
set XA [expr {$XK2 + 2.1 + 1.6}]    ;# main array
set XE [expr {$XA + 1.34 + 100 * $HP}]  ;# its right edge
set YB [expr {$YC + 13.5}]          ;# bank row
set CAPW 6.8                        ;# bank capacitor side, xcap of pa_bank_unit
set NFB 11                          ;# bank switch fingers of 9 um, xswitch of pa_bank_unit
set SWW [expr {1.34 + $NFB * $HP}]  ;# bank switch width
set XRS [expr {$SWW + 1.24}]        ;# bias resistor, beside the switch's guard ring
set U [expr {$XRS + 1.6}]           ;# bank unit pitch
set YW [expr {$YB + $CAPW + 1.3}]   ;# bank switch, over its capacitor
set XB [expr {$XA - 1.0}]           ;# from the array's left edge; the drain bus runs under it all
set XP [expr {$XB + 9 * $U + 0.5}]  ;# vss riser and the ports on the right
set YL [expr {$YW + 11.4}]          ;# bank lines: vss, b0, b1, b2
set YV [expr {$YW + 54.6}]          ;# vdd line over the bank resistors

# ---------------------------------------------------------------- driver
# xdrv w=300 nf=30, thirty 10 um fingers, gate contacts below (drv_in);
# xdrvcas the same over it, gate contacts on top (vcas), drv_mid a strap between
set x $XD
D sky130_fd_pr__nfet_g5v0d10v5 $x $YD w 10 l 0.5 nf 30 topc 0 botc 1
D sky130_fd_pr__nfet_g5v0d10v5 $x $YC w 10 l 0.5 nf 30 topc 1 botc 0
strips $x 30 $HP $HO 0 $YD+1.2 $YD+5.2       ;# sources to vss
strips $x 30 $HP $HO 1 $YD+5.8 $YD+10.7      ;# drains to drv_mid
strips $x 30 $HP $HO 0 $YC+0.9 $YC+4.8       ;# cascode sources, drv_mid
strips $x 30 $HP $HO 1 $YC+5.6 $YC+10.4      ;# cascode drains, drv_out
strips2 $x 30 $HP $HO 0 $YC+5.6 $YC+10.4
bus $XD-0.5 $XR $YD-0.9
R li $XD $YD-1.0 $XR-1.0 $YD+0.085                  ;# driver ring to the bus
R li $XD $YD+11.535 $XR-1.0 $YC+0.085               ;# cascode ring to the driver ring
R li $XD $YC+11.535 $XK+4.5 $YC+11.705              ;# rings of the gate supply to it
R m2 $XD-0.5 $YD-2.2 $XR+0.5 $YD+5.3                ;# vss
R m2 $XD+0.3 $YD+5.7 $XR-0.3 $YC+5.0                ;# drv_mid strap
R m2 $XD+0.3 $YC+5.4 $XR-0.3 $YC+10.6               ;# drv_out
R m3 $XD+0.3 $YC+5.4 $XR+2.2 $YC+10.6
R m1 $XD+0.7 $YD-0.5 $XR-0.7 $YD+0.805              ;# drv_in gate strap
LABEL drv_in m1 $XD+1 $YD-0.4 $XD+2 $YD+0.4
LABEL drv_out m3 $XD+1 $YC+7 $XD+2 $YC+8

# ---------------------------------------------------------------- cascode gate supply
# xrect, native, gate contact below so that the vcas strap passes over it
D sky130_fd_pr__nfet_05v0_nvt $XR $YC w 10 l 0.9 nf 1 topc 0 botc 1
R m1 $XR+1.5 $YC+0.575 $XR+1.975 $YC+1.2            ;# gate to drain, drv_out
R m2 $XR+1.58 $YC+5.5 $XR+2.14 $YC+9.5
V via1 $XR+1.73 $YC+5.6 $XR+1.99 $YC+7.0
V via2 $XR+1.72 $YC+7.8 $XR+2.0 $YC+9.2
R m1 $XR+0.555 $YC+10.9 $XR+0.785 $YC+11.3          ;# source up to the vcas strap
# xclamp, a cascode replica, w=40 as four 10 um fingers: drains and gates vcas, sources clamp1
D sky130_fd_pr__nfet_g5v0d10v5 $XK $YC w 10 l 0.5 nf 4 topc 1 botc 0
strips $XK 4 $HP $HO 1 $YC+9.0 $YC+10.4
R m2 $XK+1.1 $YC+8.9 $XK+3.4 $YC+12.0
V via1 $XK+1.3 $YC+11.35 $XK+3.2 $YC+11.61
strips $XK 4 $HP $HO 0 $YC+6.8 $YC+8.4
R m2 $XK+0.3 $YC+6.7 $XK1+1.4 $YC+8.5               ;# clamp1
# xclamp1 and xclamp2, switch-type diodes w=20 as two 10 um fingers, middle strip the drain
foreach {x d s} [list $XK1 clamp1 clamp2 $XK2 clamp2 vss] {
    set y [expr {$YC - 1.0}]
    D sky130_fd_pr__nfet_01v8 $x $y w 10 l 0.15 nf 2
    R m1 $x+0.935 $y+0.395 $x+1.165 $y+0.9          ;# both gates to the middle strip
    R m1 $x+0.935 $y+10.7 $x+1.165 $y+11.175
}
strips $XK1 2 $LP $LO 1 $YC+6.8 $YC+8.4             ;# clamp1
strips $XK1 2 $LP $LO 0 $YC+3.6 $YC+5.6             ;# clamp2
strips $XK2 2 $LP $LO 1 $YC+3.6 $YC+5.6
R m2 $XK1+0.3 $YC+3.5 $XK2+1.3 $YC+5.7
strips $XK2 2 $LP $LO 0 $YC-0.1 $YC+2.0             ;# vss
R m2 $XK2+0.2 $YC-1.5 $XK2+1.9 $YC+2.1
foreach x [list $XK1 $XK2] {                          ;# their rings to vss
    R li $x+0.2 $YC-1.9 $x+1.9 $YC-0.92
    V mcon $x+0.4 $YC-1.75 $x+1.7 $YC-1.5
    V via1 $x+0.4 $YC-2.5 $x+1.7 $YC-2.24
    R m1 $x+0.3 $YC-2.6 $x+1.8 $YC-1.4
}
R m2 $XR+0.1 $YD-2.2 $XA $YC-2.0                    ;# vss under the gate supply
R m2 $XK2+0.2 $YC-2.6 $XK2+1.9 $YC-1.4
# xbleed, vdd to vcas, standing on the vcas strap
set XL [expr {$XK + 2.0}]
set LB 18.75                                        ;# its length, as in the circuit
D sky130_fd_pr__res_high_po_0p35 $XL $YC+12.6 w 0.35 l $LB guard 0
R m1 $XL+0.05 $YC+11.9 $XL+0.3 $YC+12.8
V via1 $XL+0.045 $YC+12.6+$LB+2.6 $XL+0.305 $YC+12.6+$LB+3.8
R m2 $XL-0.1 $YC+12.6+$LB+2.4 $XL+0.45 $YV+1.2

# ---------------------------------------------------------------- switch and cascode
# xcas w=1000 nf=100, one row of 10 um fingers; xsw w=600 nf=120 as ten columns of twelve
# 5 um fingers, each under ten cascode fingers, so the mid strap is short and straight
D sky130_fd_pr__nfet_g5v0d10v5 $XA $YC w 10 l 0.5 nf 100 topc 1 botc 0
strips $XA 100 $HP $HO 0 $YC+0.9 $YC+4.8         ;# cascode sources, mid
strips $XA 100 $HP $HO 1 $YC+5.6 $YC+10.4        ;# cascode drains, drain
strips2 $XA 100 $HP $HO 0 $YC+5.6 $YC+10.4
strips2 $XA 100 $HP $HO 1 $YC+5.6 $YC+10.2 via3
for {set i 0} {$i < 10} {incr i} {
    set xs [expr {$XA + 1.17 + $i * $C}]
    D sky130_fd_pr__nfet_01v8 $xs $YS w 5 l 0.15 nf 12
    strips $xs 12 $LP $LO 0 $YS+0.95 $YS+2.85       ;# switch sources, vss
    strips $xs 12 $LP $LO 1 $YS+3.5 $YS+5.6         ;# switch drains, mid
}
bus $XA-0.3 $XP+1.5 $YS-0.9
R li $XA $YS-1.0 $XE $YS+0.085                      ;# switch rings to the bus
R li $XA $YS+6.485 $XE $YC+0.085                    ;# cascode rings to switch rings
R m2 $XA-0.3 $YS-2.2 $XP+1.5 $YS+3.0                ;# vss
R m2 $XA+0.3 $YS+3.3 $XE-0.3 $YC+5.0                ;# mid, one strap
R m2 $XA+0.3 $YC+5.4 $XE-0.3 $YC+10.6               ;# drain
R m3 $XA+0.3 $YC+5.4 $XE-0.3 $YC+10.6
R m4 $XA+0.3 $YC+5.4 $XP+4.0 $YB-0.5                ;# drain bus, metal4
LABEL drain m4 $XP+1.5 $YC+6 $XP+3.5 $YC+10
# switch gate: contacts alternate below and above the fingers, two straps joined at both ends
R m1 $XA+0.2 $YS-0.6 $XE-0.2 $YS+0.625
R m1 $XA+0.2 $YS+5.945 $XE-0.2 $YC-0.4
R m1 $XA+0.2 $YS-0.6 $XA+0.8 $YC-0.4
R m1 $XE-0.8 $YS-0.6 $XE-0.2 $YC-0.4
LABEL sw_gate m1 $XA+0.25 $YS+2 $XA+0.75 $YS+4
# vcas strap over the cascode gate contacts, from the driver's cascode to the last column
R m1 $XD+0.7 $YC+11.2 $XE-0.7 $YC+12.0
R m1 $XD+0.7 $YC+10.815 $XR-0.7 $YC+11.2
R m1 $XK+0.7 $YC+10.815 $XE-0.7 $YC+11.2
LABEL vcas m1 $XE-3 $YC+11.3 $XE-1 $YC+11.9

# ---------------------------------------------------------------- bank
# unit: the capacitor on the drain bus, its switch over it, the bias resistor beside both;
# order across the row: dummy b2 b1 b2 b0 b2 b1 b2 dummy, so each bit's centre is the row's
set order {dummy b2 b1 b2 b0 b2 b1 b2 dummy}
set units {b0 {xbit0} b1 {xbit1a xbit1b} b2 {xbit2a xbit2b xbit2c xbit2d}}
set lines {vss 0 b0 1 b1 2 b2 3}
for {set u 0} {$u < 9} {incr u} {
    set ux [expr {$XB + $u * $U}]
    set bit [lindex $order $u]
    set cx [expr {$ux + $SWW / 2}]
    D sky130_fd_pr__cap_mim_m3_1 $ux $YB w $CAPW l $CAPW
    D sky130_fd_pr__nfet_g5v0d10v5 $ux $YW w 9 l 0.5 nf $NFB topc 1 botc 0
    D sky130_fd_pr__res_high_po_0p35 $ux+$XRS $YW w 0.35 l 50 guard 0
    # plate: capacitor bottom plate, switch drains, resistor foot
    R m3 $ux $YW-1.0 $ux+$CAPW+1.86 $YW+4.5
    R m2 $ux+0.3 $YW+0.8 $ux+$XRS+0.7 $YW+4.5
    strips $ux $NFB $HP $HO 1 $YW+1.0 $YW+4.2
    strips2 $ux $NFB $HP $HO 2 $YW+1.0 $YW+4.2
    V via1 $ux+$XRS+0.045 $YW+0.9 $ux+$XRS+0.305 $YW+1.9
    # sources and guard ring to the vss line
    strips $ux $NFB $HP $HO 0 $YW+5.0 $YW+9.4
    R m2 $ux-0.3 $YW+4.8 $ux+$SWW+0.24 $YL+1.0
    V mcon $ux-0.085 $YW+5.0 $ux+0.085 $YW+6.0
    V via1 $ux-0.13 $YW+6.6 $ux+0.13 $YW+7.6
    R m1 $ux-0.15 $YW+4.9 $ux+0.15 $YW+7.7
    # gate strap and its stub to the bit line
    R m1 $ux+0.835 $YW+9.815 $ux+$SWW-0.66 $YW+10.6
    set k [dict get $lines [expr {$bit eq "dummy" ? "vss" : $bit}]]
    set yl [expr {$k == 0 ? $YL + 0.3 : $YL + $k + 0.4}]
    R m1 $cx-0.25 $YW+10.0 $cx+0.25 $yl+0.6
    V via1 $cx-0.2 $yl+0.07 $cx+0.2 $yl+0.43
    if {$bit ne "dummy"} {
        # the plate named as in the schematic, so that benches find it on the extracted core
        set name [lindex [dict get $units $bit] 0]
        dict set units $bit [lrange [dict get $units $bit] 1 end]
        LABEL ${name}_plate m2 $ux+$XRS-0.9 $YW+2.0 $ux+$XRS-0.4 $YW+3.0
        R m4 $ux+1.0 $YB-0.5 $ux+$CAPW-0.6 $YB+0.6          ;# top plate onto the drain bus
        R m1 $ux+$XRS+0.05 $YW+53.9 $ux+$XRS+0.3 $YV+1.2    ;# resistor head to vdd
        V via1 $ux+$XRS+0.045 $YV+0.3 $ux+$XRS+0.305 $YV+0.9
    } else {
        R m4 $ux+$CAPW-0.1 $YB+2.5 $ux+$CAPW+1.5 $YB+3.5    ;# plates shorted
        R m2 $ux+0.3 $YW+4.4 $ux+$SWW+0.24 $YW+4.9          ;# plate to vss
        V via1 $ux+$XRS+0.045 $YW+52.3 $ux+$XRS+0.305 $YW+52.9   ;# resistor head to vss
        R m2 $ux+$XRS-0.15 $YW+52.2 $ux+$XRS+0.5 $YW+54.2
        V via2 $ux+$XRS+0.03 $YW+53.3 $ux+$XRS+0.33 $YW+54.0
        R m3 $ux+$XRS-0.05 $YL+0.2 $ux+$XRS+0.45 $YW+54.1
        V via2 $ux+$XRS+0.05 $YL+0.3 $ux+$XRS+0.35 $YL+0.7
    }
}
R m2 $XB-0.3 $YL $XP+2.7 $YL+1.0
foreach {name k} {b0 1 b1 2 b2 3} {
    set yl [expr {$YL + 1.0 * $k}]
    R m2 $XB-0.3 $yl+0.4 $XP+2.7 $yl+0.9
    LABEL $name m2 $XP+1.4 $yl+0.45 $XP+2.6 $yl+0.85
}
R m2 $XL-0.5 $YV $XP+2.7 $YV+1.2
LABEL vdd m2 $XP+1.4 $YV+0.1 $XP+2.6 $YV+1.1
# vss from the switch row's bus up to the bank's vss line, right of the bank
R m3 $XP $YS-2.0 $XP+1.2 $YL+0.9
V via2 $XP+0.2 $YS-1.8 $XP+1.0 $YS+2.6
V via2 $XP+0.2 $YL+0.25 $XP+1.0 $YL+0.75
LABEL vss m2 $XP-1.0 $YS-2.0 $XP+0.0 $YS-0.5

select top cell
puts "pa_core bbox [lmap v [box values] {expr {$v * 0.005}}]"
gds write pa_core.gds
