* strongarm latch behind a clocked nmos preamplifier, with nand set-reset latch

.subckt strongarm inp inn clk out vdd vss

* clock inverter
xpck clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnck clkb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge clock, late on both edges
xpcd1 clkdb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncd1 clkdb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xccd clkdb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ sets the release delay, and outweighs the gate coupling of clk on clkdb
xpcd2 clkd clkdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncd2 clkd clkdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preamplifier
* The pair's channel forms when the tail pulls its source down, and the model draws part
* of that charge from the drains, which would lift them about 0.6 v over the supply. The
* precharge devices hold the drains at vdd until the channel has formed and only then let
* them integrate. In reset the source and drains return to vdd, so every strobe starts from
* the same charge and its kickback on trk and hold returns in full.
xntail src clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=7.74 ps=15.5 $ strong enough to settle the source before the release, weak enough that the precharge holds the drains
xpsrc src clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xninp dip inp src vss sky130_fd_pr__nfet_01v8_lvt w=250 l=1 nf=10 ad=18.1 as=19.6 pd=264 ps=286 $ 250 um2 a side, 0.49 mv offset sigma by the kit data
xninn din inn src vss sky130_fd_pr__nfet_01v8_lvt w=250 l=1 nf=10 ad=18.1 as=19.6 pd=264 ps=286
xppp dip clkd vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=27.6 ps=36.1 $ sinks the drains' share of the channel charge within 0.05 v of vdd
xppn din clkd vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=27.6 ps=36.1

* strongarm latch, pmos input
* The falling drains of the preamplifier drive the pmos pair, whose lvt threshold lets it
* turn on once they have fallen by about 0.6 v at ss_cold. Outputs and internal nodes
* reset low.
xptl tl clkb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
xpip xp dip tl vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=17.2 ps=34.3 $ 8 um2, 3.9 mv sigma, divided by the preamplifier's gain
xpin xn din tl vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=17.2 ps=34.3
xpxp outp outn xp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpxn outn outp xn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnxp outp outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnxn outn outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrxp xp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ least width, so clkb's falling edge pulls the reset nodes under vss by no more than 0.1 v
xnrxn xn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnrop outp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnron outn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverters, equal loads on both sides
xpsp setb outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsp setb outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsn rstb outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsn rstb outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nand latch, out = nand(setb, outb)
* The stack nodes na and nb float while both of their gates are low, and the falling gates
* would pull them 0.2 v under vss. A small capacitor on each, and on outb, holds the swing
* within 0.1 v of the rails.
xpn1 out setb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn2 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnn1 out setb na vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnn2 na outb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpm1 outb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpm2 outb out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnm1 outb rstb nb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnm2 nb out vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcna na vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcnb nb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcob outb vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* wire loads (estimated)
cwdip dip vss 3f
cwdin din vss 3f
cwsrc src vss 10f
cwxp xp vss 2f
cwxn xn vss 2f

.ends strongarm
