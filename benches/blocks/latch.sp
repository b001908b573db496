clock gate and input latch with pd and d swept across the clock edges

* supplies
vbench vb 0 {vdda}
vdut vdd 0 {vdda}

* clock with rising edges at 5 ns + k 20 ns, cycle 0 clocking a known state
vclk clk_src 0 pulse(0 {vdda} 5n 100p 100p 9.9n 20n 28)
xbclk clk_src 0 0 vb vb clk sky130_fd_sc_hd__buf_2

* each source runs 20 ps a cycle (40 ps every two cycles) slower than the clock, so its edge
* slides from 0.4 ns before the clock edge to 0.1 ns after it over cycles 1 to 26
vpd1 pd1_src 0 pulse({vdda} 0 24.6n 100p 100p 15.3n 20.02n)
vpd2 pd2_src 0 pulse(0 {vdda} 24.6n 100p 100p 15.3n 20.02n)
vpd3 pd3_src 0 pulse(0 {vdda} 34.6n 100p 100p 15n 40.04n)
vpd4 pd4_src 0 pulse({vdda} 0 34.6n 100p 100p 15n 40.04n)
vd d_src 0 pulse(0 {vdda} 34.6n 100p 100p 19.92n 40.04n)
xbpd1 pd1_src 0 0 vb vb pd1 sky130_fd_sc_hd__buf_2
xbpd2 pd2_src 0 0 vb vb pd2 sky130_fd_sc_hd__buf_2
xbpd3 pd3_src 0 0 vb vb pd3 sky130_fd_sc_hd__buf_2
xbpd4 pd4_src 0 0 vb vb pd4 sky130_fd_sc_hd__buf_2
xbd d_src 0 0 vb vb d sky130_fd_sc_hd__buf_2

* release and assertion near the rising edge, then near the falling edge
xgate1 clk pd1 clki1 vdd 0 clock_gate
xgate2 clk pd2 clki2 vdd 0 clock_gate
xgate3 clk pd3 clki3 vdd 0 clock_gate
xgate4 clk pd4 clki4 vdd 0 clock_gate
cload1 clki1 0 250f
cload2 clki2 0 250f
cload3 clki3 0 250f
cload4 clki4 0 250f

* d changes near the falling edge
xlat d clk q vdd 0 input_latch
xqload q 0 0 vb vb q_load sky130_fd_sc_hd__inv_1
cq q 0 18f

.control
set num_threads=1
save vdd clk clki1 clki2 clki3 clki4 q
tran 10p 545n

let vsup = -1e3
meas tran vsup find v(vdd) at=1n
if vsup < -100
  echo error: supply not found
  quit 1
end
let half = vsup / 2
let low = 0.1 * vsup
let high = 0.9 * vsup
let failed = 0

* every internal clock pulse is either absent or whole, high for at least 8 ns
let runts = 0
let tests = 0
let delays = vector(104)
let n = 0
let k = 1
while k < 27
  let r = 5e-9 + k * 20e-9
  let t0 = r - 0.5e-9
  let t1 = r + 11e-9
  let g = 1
  while g < 5
    let peak = -1e3
    meas tran peak max v(clki$&g) from=$&t0 to=$&t1
    if peak < -100
      let failed = 1
    end
    let tests = tests + 1
    if peak > low
      let tc = -1e3
      let tr = -1e3
      let tf = -1e3
      let bottom = -1e3
      meas tran tc when v(clk)=$&half rise=1 from=$&t0 to=$&t1
      meas tran tr when v(clki$&g)=$&half rise=1 from=$&t0 to=$&t1
      meas tran tf when v(clki$&g)=$&half fall=1 from=$&t0 to=$&t1
      if tc < -100 | tr < -100 | tf < -100
        let runts = runts + 1
      else
        let m0 = tr + 0.5e-9
        let m1 = tf - 0.5e-9
        meas tran bottom min v(clki$&g) from=$&m0 to=$&m1
        if peak < high | bottom < high | tf - tr < 8e-9
          let runts = runts + 1
        else
          let delays[n] = tr - tc
          let n = n + 1
        end
      end
    end
    let g = g + 1
  end
  let k = k + 1
end

* latch output settles to a rail within 2 ns of each falling edge, and an output that keeps
* its value never crosses half supply on the way
let latch_runts = 0
let k = 1
while k < 27
  let f = 15e-9 + k * 20e-9
  let tb = f - 0.5e-9
  let ta = f + 2e-9
  let te = f + 19.5e-9
  let qb = -1e3
  let qa = -1e3
  let qhi = -1e3
  let qlo = -1e3
  let shi = -1e3
  let slo = -1e3
  meas tran qb find v(q) at=$&tb
  meas tran qa find v(q) at=$&ta
  meas tran qhi max v(q) from=$&tb to=$&ta
  meas tran qlo min v(q) from=$&tb to=$&ta
  meas tran shi max v(q) from=$&ta to=$&te
  meas tran slo min v(q) from=$&ta to=$&te
  if qb < -100 | qa < -100 | qhi < -100 | qlo < -100 | shi < -100 | slo < -100
    let failed = 1
  end
  if shi - slo > low | (slo > low & shi < high)
    let latch_runts = latch_runts + 1
  end
  if abs(qa - qb) < half
    if qb < half & qhi > half
      let latch_runts = latch_runts + 1
    end
    if qb > half & qlo < half
      let latch_runts = latch_runts + 1
    end
  end
  let k = k + 1
end

if failed = 0 & n > 0
  let on_time = vector(n)
  let i = 0
  while i < n
    let on_time[i] = delays[i]
    let i = i + 1
  end
  let gate_late_ps = (vecmax(on_time) - vecmin(on_time)) * 1e12
  echo "gate_tests = $&tests"
  echo "gate_runts = $&runts"
  echo "gate_late_ps = $&gate_late_ps"
  echo "latch_runts = $&latch_runts"
else
  echo error: a phase sweep measurement failed
  quit 1
end
.endc

.end
