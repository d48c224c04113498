cal_logic block testbench: one calibration with the best envelope at code 3

.param vdd=1.5
.include ../circuits/cal_logic.sp

vsupply vdd 0 {vdd}

* clock, reset and enable through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p 4.8n 10n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 30n 0 30.2n {vdd})
rrst rst_src rst_n 50
ven en_src 0 pwl(0 0 52n 0 52.2n {vdd} 600n {vdd} 600.2n 0)
ren en_src en 50

* comparator answer
* The machine reads cmp at the edge that starts clock 3 of each window. High
* from window 1 through window 3 makes code 3 the last one to win.
vcmp cmp_src 0 pwl(0 0 280n 0 280.2n {vdd} 400n {vdd} 400.2n 0)
rcmp cmp_src cmp 50

xdut clk rst_n en cmp code0 code1 code2 trk_rst hold_en cmp_clk done vdd 0 cal_logic

* loads: bank switch gates in binary weight, detector switches, comparator clock
cload0 code0 0 0.43p
cload1 code1 0 0.86p
cload2 code2 0 1.71p
cload_trk trk_rst 0 50f
cload_hold hold_en 0 50f
cload_cmp cmp_clk 0 50f
cload_done done 0 50f

.tran 20p 640n 0 20p

.control
set num_threads=1
run

meas tran rail find v(vdd) at=1n
let half = rail/2
let low = 0.1*rail

* enable to done
meas tran t_en when v(en)=half rise=1
meas tran t_done when v(done)=half rise=1
let done_ns = (t_done - t_en)*1e9
echo "done_ns = $&done_ns"

* count pulses without a failing measure
let count = length(time)
let strobe = v(cmp_clk) gt half
let strobe_edges = strobe[1,count-1] gt strobe[0,count-2]
let strobes = floor(mean(strobe_edges)*(count - 1) + 0.5)
let reset = v(trk_rst) gt low
let reset_edges = reset[1,count-1] gt reset[0,count-2]
let resets = floor(mean(reset_edges)*(count - 1) + 0.5)
let hold = v(hold_en) gt low
let hold_edges = hold[1,count-1] gt hold[0,count-2]
let holds = floor(mean(hold_edges)*(count - 1) + 0.5)
echo "cmp_clk_pulses = $&strobes"
echo "trk_rst_pulses = $&resets"
echo "hold_en_pulses = $&holds"

* code before the first enable
meas tran k0 find v(code0) at=50n
meas tran k1 find v(code1) at=50n
meas tran k2 find v(code2) at=50n
let code_idle = (k0 gt half) + 2*(k1 gt half) + 4*(k2 gt half)
echo "code_idle = $&code_idle"

* code at each strobe
let sequence_errors = 0
let n = 1
while n <= strobes
  meas tran t_strobe when v(cmp_clk)=half rise=$&n
  meas tran k0 find v(code0) at=$&t_strobe
  meas tran k1 find v(code1) at=$&t_strobe
  meas tran k2 find v(code2) at=$&t_strobe
  let seen = (k0 gt half) + 2*(k1 gt half) + 4*(k2 gt half)
  echo "window $&n code $&seen"
  if seen ne n - 1
    let sequence_errors = sequence_errors + 1
  end
  let n = n + 1
end
echo "sequence_errors = $&sequence_errors"

* reset and hold never overlap
* Every pair of pulses is compared at 10% of the rail. A negative gap is an overlap.
let gap = 1
let n = 1
while n <= resets
  meas tran reset_on when v(trk_rst)=low rise=$&n
  meas tran reset_off when v(trk_rst)=low fall=$&n
  let m = 1
  while m <= holds
    meas tran hold_on when v(hold_en)=low rise=$&m
    meas tran hold_off when v(hold_en)=low fall=$&m
    if hold_off le reset_on
      let pair = reset_on - hold_off
    else
      let pair = hold_on - reset_off
    end
    if pair lt gap
      let gap = pair
    end
    let m = m + 1
  end
  let n = n + 1
end
let gap_ns = gap*1e9
echo "gap_min_ns = $&gap_ns"

* latched code, with enable high and after it falls
meas tran k0 find v(code0) at=590n
meas tran k1 find v(code1) at=590n
meas tran k2 find v(code2) at=590n
let code = (k0 gt half) + 2*(k1 gt half) + 4*(k2 gt half)
echo "code = $&code"
meas tran k0 find v(code0) at=638n
meas tran k1 find v(code1) at=638n
meas tran k2 find v(code2) at=638n
meas tran level find v(done) at=638n
let code_after_en = (k0 gt half) + 2*(k1 gt half) + 4*(k2 gt half)
let done_after_en = level gt half
echo "code_after_en = $&code_after_en"
echo "done_after_en = $&done_after_en"
.endc

.end
