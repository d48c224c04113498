* peak-to-peak envelope detector with sampled track and hold capacitors

.subckt env_detector rf_out vdet idet trk_rst hold_en trk hold vdd vss

* tap
* Two rc poles near the carrier hold the second harmonic of rf_out to a few percent at
* the gate. Peak to peak cancels the harmonic only to first order, and with one pole
* its square still moved the envelope by 1% from code to code.
xctop rf_out tap sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 $ 0.3 pf, the load the output network was designed with
xrlp1 tap tap2 vss sky130_fd_pr__res_high_po w=1.41 l=1.6 $ 650 ohm, first pole
xclp1 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pf
xrlp tap2 gate vss sky130_fd_pr__res_high_po w=1.41 l=1.6 $ 650 ohm, second pole
xclp gate vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 ff, with the follower and the clamp

* trough clamp
* The gate's trough is clamped to a buffered copy of vdet, so the follower reads the
* tap's peak to peak. The clamp recharges the tap each time the envelope steps, and
* vdet alone would take tens of ns to recover from that charge.
xnref vdd vdet cref vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrs1 cref idet vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 ua
xnrs2 cref idet vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xccref cref vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pf
xnclamp cref cref gate vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbleed gate cref vss sky130_fd_pr__res_high_po_0p35 l=22 $ about 20 ua back to cref, so the clamp follows a falling envelope within a few ns

* peak follower
xnfol vdd gate pk vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=3.6 pd=24.6 ps=30.8 $ lvt, so trk clears the preamplifier pair's threshold at ss_cold
xcpk pk vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pf
xnpk pk idet vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 40 ua, the peak settles within 4% by mid clock 1 at ss_cold
xnpk2 pk idet vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnpk3 pk idet vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnpk4 pk idet vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ripple filter
xrflt pk flt vss sky130_fd_pr__res_high_po_0p35 l=4.5 $ 5 kohm
xcflt flt vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf, a 1 ns pole

* buffer
xnbuf vdd flt env vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.5 nf=8 ad=5.8 as=6.5 pd=49.2 ps=55.6 $ with the switch, settles trk within the 10 ns track
xnbs1 env idet vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 120 ua
xnbs2 env idet vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnbs3 env idet vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnbs4 env idet vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnbs5 env idet vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnbs6 env idet vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnbs7 env idet vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnbs8 env idet vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnbs9 env idet vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnbs10 env idet vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnbs11 env idet vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnbs12 env idet vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* switch drive
xptinv trk_rstb trk_rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntinv trk_rstb trk_rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xphinv hold_enb hold_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnhinv hold_enb hold_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* track and hold
* trk and hold are sampled by equal native switches from the same buffer, so both are
* bare capacitors when the comparator strobes and its kickback is common mode. Each
* switch has a half-size dummy driven the other way against its channel charge.
xntrk env trk_rst trk vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.5 nf=4 ad=2.32 as=2.9 pd=18.3 ps=24.6 $ native, on at 0.8 v from a 1.4 v gate
xndtrk trk trk_rstb trk vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
xctrk trk vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ 1.5 pf, holds the preamplifier's common-mode kick to about 0.3 v at tt
xnhold env hold_en hold vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.5 nf=4 ad=2.32 as=2.9 pd=18.3 ps=24.6
xndhold hold hold_enb hold vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
xchold hold vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ equal to ctrk

* wire loads (estimated)
cwtrk trk vss 5f
cwhold hold vss 5f
cwpk pk vss 5f
cwenv env vss 10f
cwgate gate vss 3f

.ends env_detector
