* envelope detector with track and hold capacitors

.subckt env_detector rf_out vdet idet trk_rst hold_en trk hold vdd vss

* tap and gate bias
* Two rc poles near 2.44 GHz take the harmonics out of the tap. The output
* carries a second harmonic of 10 to 20% that moves with the code, and a
* peak detector would otherwise rank codes by it.
xctop rf_out tap1 sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 $ 0.3 pf, 220 ohm at 2.44 ghz
xrlp1 tap1 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=1.6 $ 650 ohm, first pole
xclp1 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pf
xrlp2 tap2 gate vss sky130_fd_pr__res_high_po w=1.41 l=1.6 $ 650 ohm, second pole
xcbot gate vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ 60 ff, follower cgs completes it
xrbias vdet gate vss sky130_fd_pr__res_high_po_0p35 l=45 $ 50 kohm, far above the tap impedance

* follower, its source is the peak node
xnfol vdd gate idet vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=41.3 ps=51.6 $ recharges trk and hold within the 10 ns copy
xcpk idet vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 0.5 pf, sets the peak-node pole

* ripple filter
xrflt idet trk vss sky130_fd_pr__res_high_po_0p35 l=0.7 $ filters the peak-node ripple, short enough for a one-copy hold
xctrk trk vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf track
xnrst trk trk_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so trk dips a few mv and recovers within the track time

* hold
xnhold trk hold_en hold vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3 $ settles hold on 1.5 pf within the 10 ns copy
xchold hold vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ equal to ctrk

* charge injection
* The hold switch dumps about 3 mV of channel charge on hold when it opens, more than
* the envelope step between codes. A half-size dummy, driven the other way, takes it back.
xphinv hold_enb hold_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnhinv hold_enb hold_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xndum hold hold_enb hold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the hold switch

* the peak node behind the filter resistor takes part of the comparator kickback on trk,
* so hold gets the same resistor and capacitor to keep the kickback common mode
xrdum hold hdum vss sky130_fd_pr__res_high_po_0p35 l=0.7
xcdum hdum vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* wire loads (estimated)
cwtrk trk vss 5f
cwhold hold vss 5f
cwpk idet vss 5f
cwdum hdum vss 5f

.ends env_detector
