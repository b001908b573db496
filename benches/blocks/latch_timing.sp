input latch set-up and hold at the macro pins, with the clock through the clock gate

* supplies
vbench vb 0 {vdda}
vdut vdd 0 {vdda}

* clock as in the macro benches, falling edges starting at 15 ns and 35 ns
vclk clk_src 0 pulse(0 {vdda} 5n 100p 100p 9.9n 20n)
xbclk clk_src 0 0 vb vb clk sky130_fd_sc_hd__clkbuf_4
xgate clk 0 clki vdd 0 clock_gate

* the other latches, the 19 drivers, the decoder clock pin and wiring
cload clki 0 240f

* reference D edges 5 ns ahead of the 35 ns falling edge
vref_r dref_r_src 0 pulse(0 {vdda} 30n 100p 100p 40n 200n)
vref_f dref_f_src 0 pulse({vdda} 0 30n 100p 100p 40n 200n)

* Test D edges are 100 ps ramps that start at the time in ns held by a DC source, which the
* loop below moves. A PULSE edge there is a breakpoint, and at some positions ngspice stopped
* on it with a timestep of 6e-24 s.
vtd_sr td_sr 0 dc 34
vtd_sf td_sf 0 dc 34
vtd_hr td_hr 0 dc 36
vtd_hf td_hf 0 dc 36
bsr dsr_src 0 v = {vdda} * min(max((time * 1e9 - v(td_sr)) / 0.1, 0), 1)
bsf dsf_src 0 v = {vdda} * (1 - min(max((time * 1e9 - v(td_sf)) / 0.1, 0), 1))
bhr dhr_src 0 v = {vdda} * min(max((time * 1e9 - v(td_hr)) / 0.1, 0), 1)
bhf dhf_src 0 v = {vdda} * (1 - min(max((time * 1e9 - v(td_hf)) / 0.1, 0), 1))
xbref_r dref_r_src 0 0 vb vb dref_r sky130_fd_sc_hd__buf_2
xbref_f dref_f_src 0 0 vb vb dref_f sky130_fd_sc_hd__buf_2
xbsr dsr_src 0 0 vb vb dsr sky130_fd_sc_hd__buf_2
xbsf dsf_src 0 0 vb vb dsf sky130_fd_sc_hd__buf_2
xbhr dhr_src 0 0 vb vb dhr sky130_fd_sc_hd__buf_2
xbhf dhf_src 0 0 vb vb dhf sky130_fd_sc_hd__buf_2

* latches, each Q with a decoder input and wire
xlref_r dref_r clki qref_r vdd 0 input_latch
xlref_f dref_f clki qref_f vdd 0 input_latch
xlsr dsr clki qsr vdd 0 input_latch
xlsf dsf clki qsf vdd 0 input_latch
xlhr dhr clki qhr vdd 0 input_latch
xlhf dhf clki qhf vdd 0 input_latch
xqref_r qref_r 0 0 vb vb nref_r sky130_fd_sc_hd__inv_1
xqref_f qref_f 0 0 vb vb nref_f sky130_fd_sc_hd__inv_1
xqsr qsr 0 0 vb vb nsr sky130_fd_sc_hd__inv_1
xqsf qsf 0 0 vb vb nsf sky130_fd_sc_hd__inv_1
xqhr qhr 0 0 vb vb nhr sky130_fd_sc_hd__inv_1
xqhf qhf 0 0 vb vb nhf sky130_fd_sc_hd__inv_1
cqref_r qref_r 0 18f
cqref_f qref_f 0 18f
cqsr qsr 0 18f
cqsf qsf 0 18f
cqhr qhr 0 18f
cqhf qhf 0 18f

.control
set num_threads=1
op
set vsup = "$&v(vdd)"

* Set-up passes when Q takes the new value with CLK to Q at most 10 % over that of D 5 ns
* ahead. Hold passes when Q keeps the old value within 10 % of the supply until the next
* falling edge. Each search keeps a passing and a failing offset of the D source from the
* CLK source and halves the gap, after one run at each end of the range.
set pass_sr = -3e-9
set fail_sr = 3e-9
set pass_sf = -3e-9
set fail_sf = 3e-9
set pass_hr = 3e-9
set fail_hr = -3e-9
set pass_hf = 3e-9
set fail_hf = -3e-9
set x_sr = -3e-9
set x_sf = -3e-9
set x_hr = -3e-9
set x_hf = -3e-9
set failed = 0
set step = 0

while $step < 16
  echo "run $step, D source edges after 35 ns: $x_sr $x_sf $x_hr $x_hf"
  let td = 35 + $x_sr * 1e9
  alter vtd_sr dc = $&td
  let td = 35 + $x_sf * 1e9
  alter vtd_sf dc = $&td
  let td = 35 + $x_hr * 1e9
  alter vtd_hr dc = $&td
  let td = 35 + $x_hf * 1e9
  alter vtd_hf dc = $&td
  tran 2p 54n 0 5p

  let half = $vsup / 2
  let low = 0.1 * $vsup
  let high = 0.9 * $vsup
  foreach name tclk tref_r tref_f tsr tsf dpin_sr dpin_sf dpin_hr dpin_hf q0sr q0sf q0hr q0hf q1sr q1sf hrmax hfmin
    let $name = -1e3
  end
  meas tran tclk when v(clk)=$&half fall=1 from=34n to=37n
  meas tran tref_r when v(qref_r)=$&half rise=1 from=34n to=54n
  meas tran tref_f when v(qref_f)=$&half fall=1 from=34n to=54n
  meas tran dpin_sr when v(dsr)=$&half rise=1 from=30n to=40n
  meas tran dpin_sf when v(dsf)=$&half fall=1 from=30n to=40n
  meas tran dpin_hr when v(dhr)=$&half rise=1 from=30n to=40n
  meas tran dpin_hf when v(dhf)=$&half fall=1 from=30n to=40n
  meas tran q0sr find v(qsr) at=30n
  meas tran q0sf find v(qsf) at=30n
  meas tran q0hr find v(qhr) at=30n
  meas tran q0hf find v(qhf) at=30n
  meas tran q1sr find v(qsr) at=53.5n
  meas tran q1sf find v(qsf) at=53.5n
  meas tran hrmax max v(qhr) from=30n to=53.5n
  meas tran hfmin min v(qhf) from=30n to=53.5n

  * a set-up output that never takes the new value fails its test without a failed measure
  if q1sr > high
    meas tran tsr when v(qsr)=$&half rise=1 from=34n to=54n
  end
  if q1sf < low
    meas tran tsf when v(qsf)=$&half fall=1 from=34n to=54n
  end

  foreach name tclk tref_r tref_f dpin_sr dpin_sf dpin_hr dpin_hf q0sr q0sf q0hr q0hf q1sr q1sf hrmax hfmin
    if $name < -100
      echo error: measure $name failed at step $step
      set failed = 1
    end
  end
  if q0sr > low | q0hr > low | q0sf < high | q0hf < high
    echo error: a latch did not hold its known code before the test edge at step $step
    set failed = 1
  end
  if $failed = 1
    quit 1
  end

  let clk_q_r = tref_r - tclk
  let clk_q_f = tref_f - tclk
  let ok_sr = (tsr gt -100) & ((tsr - tclk) le (1.1 * clk_q_r)) & (q1sr gt high)
  let ok_sf = (tsf gt -100) & ((tsf - tclk) le (1.1 * clk_q_f)) & (q1sf lt low)
  let ok_hr = hrmax lt low
  let ok_hf = hfmin gt high
  set ok_sr = "$&ok_sr"
  set ok_sf = "$&ok_sf"
  set ok_hr = "$&ok_hr"
  set ok_hf = "$&ok_hf"

  * ends of the range
  if $step = 0
    if $ok_sr = 0 | $ok_sf = 0 | $ok_hr = 1 | $ok_hf = 1
      echo error: D 3 ns before the edge did not give a clean capture
      quit 1
    end
  end
  if $step = 1
    if $ok_sr = 1 | $ok_sf = 1 | $ok_hr = 0 | $ok_hf = 0
      echo error: D 3 ns after the edge did not give a clean hold
      quit 1
    end
  end

  * halve each gap
  if $step > 1
    if $ok_sr = 1
      set pass_sr = $x_sr
    else
      set fail_sr = $x_sr
    end
    if $ok_sf = 1
      set pass_sf = $x_sf
    else
      set fail_sf = $x_sf
    end
    if $ok_hr = 1
      set pass_hr = $x_hr
    else
      set fail_hr = $x_hr
    end
    if $ok_hf = 1
      set pass_hf = $x_hf
    else
      set fail_hf = $x_hf
    end
  end

  * the last run repeats every test at its passing offset and reads the pins there
  if $step = 15
    if $ok_sr = 0 | $ok_sf = 0 | $ok_hr = 0 | $ok_hf = 0
      echo error: a test failed again at its passing offset
      quit 1
    end
    let setup = vector(2)
    let setup[0] = tclk - dpin_sr
    let setup[1] = tclk - dpin_sf
    let hold = vector(2)
    let hold[0] = dpin_hr - tclk
    let hold[1] = dpin_hf - tclk
    let clk_q = vector(2)
    let clk_q[0] = clk_q_r
    let clk_q[1] = clk_q_f
    let setup_rise_ns = setup[0] * 1e9
    let setup_fall_ns = setup[1] * 1e9
    let hold_rise_ns = hold[0] * 1e9
    let hold_fall_ns = hold[1] * 1e9
    let setup_ns = vecmax(setup) * 1e9
    let hold_ns = vecmax(hold) * 1e9
    let clk_q_ns = vecmax(clk_q) * 1e9
    let gaps = vector(4)
    let gaps[0] = $fail_sr - $pass_sr
    let gaps[1] = $fail_sf - $pass_sf
    let gaps[2] = $pass_hr - $fail_hr
    let gaps[3] = $pass_hf - $fail_hf
    let resolution_ps = vecmax(gaps) * 1e12
    echo "setup_rise_ns = $&setup_rise_ns"
    echo "setup_fall_ns = $&setup_fall_ns"
    echo "hold_rise_ns = $&hold_rise_ns"
    echo "hold_fall_ns = $&hold_fall_ns"
    echo "setup_ns = $&setup_ns"
    echo "hold_ns = $&hold_ns"
    echo "clk_q_ns = $&clk_q_ns"
    echo "resolution_ps = $&resolution_ps"
  end

  * offsets for the next run
  if $step = 0
    set x_sr = 3e-9
    set x_sf = 3e-9
    set x_hr = 3e-9
    set x_hf = 3e-9
  else
    let next_sr = ($pass_sr + $fail_sr) / 2
    let next_sf = ($pass_sf + $fail_sf) / 2
    let next_hr = ($pass_hr + $fail_hr) / 2
    let next_hf = ($pass_hf + $fail_hf) / 2
    set x_sr = "$&next_sr"
    set x_sf = "$&next_sf"
    set x_hr = "$&next_hr"
    set x_hf = "$&next_hf"
  end
  if $step = 14
    set x_sr = $pass_sr
    set x_sf = $pass_sf
    set x_hr = $pass_hr
    set x_hf = $pass_hf
  end

  let next = $step + 1
  set step = "$&next"
end
.endc

.end
