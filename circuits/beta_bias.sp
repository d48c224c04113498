* beta multiplier reference with start-up and bias mirrors

.subckt beta_bias vdrv vsw vdet idet vdd vss

* beta multiplier core
xmn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low overdrive for idet headroom
xmn2 pb nb nr vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four times mn1
xmn2b pb nb nr vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2c pb nb nr vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2d pb nb nr vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrref nr vss vss sky130_fd_pr__res_high_po_0p35 l=8 $ sets 10 ua
* the mirrors use lvt pfets, because the pfet_01v8 threshold of about 1.1 v at ss_cold
* leaves no headroom for the beta multiplier and the replicas at 1.4 v
xmp1 nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit 10 ua source
xmp2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* a stack of short pfets stands in for one long one, because the kit's long narrow
* pfet bins fail their parameter check at the ss corner
xms1 st1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up
xms1b st2 vss st1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms1c st vss st2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2 st nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off once nb rises
xms3 pb st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pb low

* switch replica
xpsw1 vsw pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 ua, charges 10 pf of decoupling in time
xpsw2 vsw pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnsw vsw vsw vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.05 as=3.05 pd=25.8 ps=25.8 $ 5 um fingers as in the switch, 50 mv under threshold

* driver replica
xpdrv vdrv pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 ua, charges the driver's 4 pf dc block in time
xpdrv2 vdrv pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xndrv vdrv vdrv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2.5 ua per um, near threshold for gain with the gate swing of a passive match

* detector gate bias
xpdet vdet pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 ua
xndet vdet vdet vdetr vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one threshold at 1 ua/um above the lvt diode
xldet vdetr vdetr vdetl vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=6.5 pd=49.2 ps=55.6 $ lvt diode, so trk rises with the comparator pair's threshold
xrdet vdetl vss vss sky130_fd_pr__res_high_po_0p35 l=33 $ sets trk near 0.8 v at ss_cold for an 8 dbm output

* detector sink gate
xpid idet pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 ua
xnid idet idet vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the detector's 10 ua sinks mirror it

.ends beta_bias
