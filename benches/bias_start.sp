bias start-up from a 0 v supply
.param ramp_ns=100
* 2.5 us after the ramp is about ten time constants of vcas's return through its bleed at
* ss_cold, so the end of the run gives each net's final value
.csparam tstop={ramp_ns*1e-9+2.5e-6}
.csparam t90={0.9*ramp_ns*1e-9}
.include circuits/remit_pa.sp

* supply ramp, every node starts at 0 v
vdd vdd 0 pwl(0 0 {ramp_ns*1n} {vdd})
xdut rf_in rf_out clk rst_n en done code0 code1 code2 vdd 0 remit_pa

* ports
rin rf_in 0 50
rout rf_out 0 50
vclk clks 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clks clk 50
vrst rst_n 0 0
ven en 0 0

.control
set num_threads=1
save v(vdd) v(xdut.xbias.nr) v(xdut.vsw) v(xdut.vcas) v(xdut.vdrv) v(xdut.vdet)
tran 1n $&tstop 0 2n uic

* final values from the end of the run
let n = length(time) - 1
let vref = v(xdut.xbias.nr)
let ref_end = vref[n]
if ref_end < 0.03
  echo "bias_start: reference never started, v(nr) = $&ref_end V at the end"
else
  let late = 0
  let out = abs(vref - ref_end) gt 0.1*ref_end
  let late = vecmax(time*out)
  let tnet = 1e9*late
  echo "reference settles at $&tnet ns"
  foreach net vsw vdrv vdet
    let wave = v(xdut.$net)
    let out = abs(wave - wave[n]) gt 0.01
    let tnet = vecmax(time*out)
    if tnet > late
      let late = tnet
    end
    let tnet = 1e9*tnet
    echo "$net settles at $&tnet ns"
  end

  * vcas follows the supply through its filter, so its drop below vdd is what settles
  let wave = v(vdd) - v(xdut.vcas)
  let out = abs(wave - wave[n]) gt 0.01
  let tnet = vecmax(time*out)
  if tnet > late
    let late = tnet
  end
  let tnet = 1e9*tnet
  echo "vcas settles at $&tnet ns"

  let start_ns = 1e9*(late - t90)
  if start_ns < 0
    let start_ns = 0
  end
  echo "start_ns = $&start_ns"
end
.endc
.end
