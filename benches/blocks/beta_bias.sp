beta_bias block testbench
* run from the project root: ngspice -b benches/blocks/beta_bias.sp
* edit the .lib corner, .temp and vsup lines for the other corners
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option scale=1e-6
.temp 27
.param vsup=1.5
.include circuits/beta_bias.sp

* supply ramp from 0 v
vdd vdd 0 pwl(0 0 1u {vsup})
xdut vdrv vsw vdet idet vdd 0 beta_bias

* loads seen in the amplifier
cvsw vsw 0 10p
rvdrv vdrv gdrv 10k
cgdrv gdrv 0 1p

* threshold references, 1 ua per um of width at vds 0.1 v
vgsw gsw 0 0
vdsw dsw 0 0.1
xrsw dsw gsw 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vgdrv gdr 0 0
vddr ddr 0 0.1
xrdrv ddr gdr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
tran 10n 6u 0 10n uic
meas tran vref find v(xdut.nr) at=6u
meas tran vsw find v(vsw) at=6u
meas tran vdrv find v(vdrv) at=6u
meas tran vdet find v(vdet) at=6u
meas tran idet find v(idet) at=6u
meas tran isupply find i(vdd) at=6u
dc vgsw 0 1.2 0.001
meas dc vt_sw find v(gsw) when i(vdsw)=-5e-6
dc vgdrv 0 1.5 0.001
meas dc vt_drv find v(gdr) when i(vddr)=-10e-6
.endc
.end
