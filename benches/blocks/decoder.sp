decoder through d_cosim: normal codes, cell walk and reset
.include spice/decoder.spice

vddd vddd 0 {vdda}
.csparam threshold = {vdda/2}

* stimulus, one slot per 20 ns clock, inputs change 1 ns after the falling edge
vclk clk_src 0 pulse(0 {vdda} 10n 100p 100p 9.9n 20n)
vrst_n rst_n_src 0 pwl(0 0 41n 0 41.1n {vdda} 461n {vdda} 461.1n 0 481n 0 481.1n {vdda})
vwalk walk_src 0 pwl(0 {vdda} 41n {vdda} 41.1n 0 221n 0 221.1n {vdda} 521n {vdda} 521.1n 0)
vwidx0 widx0_src 0 pwl(0 0 341n 0 341.1n {vdda} 421n {vdda} 421.1n 0)
vwidx1 widx1_src 0 pwl(0 0 301n 0 301.1n {vdda})
vwidx2 widx2_src 0 pwl(0 {vdda} 41n {vdda} 41.1n 0 261n 0 261.1n {vdda} 301n {vdda} 301.1n 0 381n 0 381.1n {vdda} 421n {vdda} 421.1n 0)
vwidx3 widx3_src 0 pwl(0 0 381n 0 381.1n {vdda} 421n {vdda} 421.1n 0)
vwidx4 widx4_src 0 pwl(0 0 301n 0 301.1n {vdda} 421n {vdda} 421.1n 0)
vcode0 code0_src 0 pwl(0 0 61n 0 61.1n {vdda} 81n {vdda} 81.1n 0 101n 0 101.1n {vdda} 121n {vdda} 121.1n 0 141n 0 141.1n {vdda} 181n {vdda} 181.1n 0 221n 0 221.1n {vdda} 281n {vdda} 281.1n 0 321n 0 321.1n {vdda} 461n {vdda} 461.1n 0 521n 0 521.1n {vdda})
vcode1 code1_src 0 pwl(0 0 21n 0 21.1n {vdda} 41n {vdda} 41.1n 0 61n 0 61.1n {vdda} 81n {vdda} 81.1n 0 101n 0 101.1n {vdda} 121n {vdda} 121.1n 0 141n 0 141.1n {vdda} 161n {vdda} 161.1n 0 201n 0 201.1n {vdda} 281n {vdda} 281.1n 0 321n 0 321.1n {vdda} 461n {vdda} 461.1n 0 521n 0 521.1n {vdda})
vcode2 code2_src 0 pwl(0 0 61n 0 61.1n {vdda} 81n {vdda} 81.1n 0 101n 0 101.1n {vdda} 121n {vdda} 121.1n 0 141n 0 141.1n {vdda} 161n {vdda} 161.1n 0 221n 0 221.1n {vdda} 281n {vdda} 281.1n 0 321n 0 321.1n {vdda} 461n {vdda} 461.1n 0 521n 0 521.1n {vdda})
vcode3 code3_src 0 pwl(0 0 21n 0 21.1n {vdda} 41n {vdda} 41.1n 0 61n 0 61.1n {vdda} 81n {vdda} 81.1n 0 101n 0 101.1n {vdda} 121n {vdda} 121.1n 0 141n 0 141.1n {vdda} 161n {vdda} 161.1n 0 181n 0 181.1n {vdda} 281n {vdda} 281.1n 0 321n 0 321.1n {vdda} 521n {vdda} 521.1n 0)
vcode4 code4_src 0 pwl(0 0 21n 0 21.1n {vdda} 41n {vdda} 41.1n 0 81n 0 81.1n {vdda} 121n {vdda} 121.1n 0 141n 0 141.1n {vdda} 161n {vdda} 161.1n 0 221n 0 221.1n {vdda} 281n {vdda} 281.1n 0 321n 0 321.1n {vdda} 461n {vdda} 461.1n 0 521n 0 521.1n {vdda})
vcode5 code5_src 0 pwl(0 0 101n 0 101.1n {vdda} 121n {vdda} 121.1n 0 141n 0 141.1n {vdda} 161n {vdda} 161.1n 0 201n 0 201.1n {vdda} 281n {vdda} 281.1n 0 321n 0 321.1n {vdda} 461n {vdda} 461.1n 0 521n 0 521.1n {vdda})
vcode6 code6_src 0 pwl(0 0 21n 0 21.1n {vdda} 41n {vdda} 41.1n 0 101n 0 101.1n {vdda} 121n {vdda} 121.1n 0 141n 0 141.1n {vdda} 161n {vdda} 161.1n 0 221n 0 221.1n {vdda} 281n {vdda} 281.1n 0 321n 0 321.1n {vdda} 521n {vdda} 521.1n 0)
vcode7 code7_src 0 pwl(0 0 121n 0 121.1n {vdda} 161n {vdda} 161.1n 0 201n 0 201.1n {vdda} 281n {vdda} 281.1n 0 321n 0 321.1n {vdda} 521n {vdda} 521.1n 0)

* input buffers
xin_clk clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
xin_rst_n rst_n_src 0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_2
xin_walk walk_src 0 0 vddd vddd walk sky130_fd_sc_hd__buf_2
xin_widx0 widx0_src 0 0 vddd vddd widx0 sky130_fd_sc_hd__buf_2
xin_widx1 widx1_src 0 0 vddd vddd widx1 sky130_fd_sc_hd__buf_2
xin_widx2 widx2_src 0 0 vddd vddd widx2 sky130_fd_sc_hd__buf_2
xin_widx3 widx3_src 0 0 vddd vddd widx3 sky130_fd_sc_hd__buf_2
xin_widx4 widx4_src 0 0 vddd vddd widx4 sky130_fd_sc_hd__buf_2
xin_code0 code0_src 0 0 vddd vddd code0 sky130_fd_sc_hd__buf_2
xin_code1 code1_src 0 0 vddd vddd code1 sky130_fd_sc_hd__buf_2
xin_code2 code2_src 0 0 vddd vddd code2 sky130_fd_sc_hd__buf_2
xin_code3 code3_src 0 0 vddd vddd code3 sky130_fd_sc_hd__buf_2
xin_code4 code4_src 0 0 vddd vddd code4 sky130_fd_sc_hd__buf_2
xin_code5 code5_src 0 0 vddd vddd code5 sky130_fd_sc_hd__buf_2
xin_code6 code6_src 0 0 vddd vddd code6 sky130_fd_sc_hd__buf_2
xin_code7 code7_src 0 0 vddd vddd code7 sky130_fd_sc_hd__buf_2

xdut clk rst_n walk widx0 widx1 widx2 widx3 widx4 code0 code1 code2 code3 code4 code5 code6 code7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 vddd 0 decoder

* one inverter input stands for each switch driver's select input
xload0 sel0 0 0 vddd vddd load0 sky130_fd_sc_hd__inv_1
xload1 sel1 0 0 vddd vddd load1 sky130_fd_sc_hd__inv_1
xload2 sel2 0 0 vddd vddd load2 sky130_fd_sc_hd__inv_1
xload3 sel3 0 0 vddd vddd load3 sky130_fd_sc_hd__inv_1
xload4 sel4 0 0 vddd vddd load4 sky130_fd_sc_hd__inv_1
xload5 sel5 0 0 vddd vddd load5 sky130_fd_sc_hd__inv_1
xload6 sel6 0 0 vddd vddd load6 sky130_fd_sc_hd__inv_1
xload7 sel7 0 0 vddd vddd load7 sky130_fd_sc_hd__inv_1
xload8 sel8 0 0 vddd vddd load8 sky130_fd_sc_hd__inv_1
xload9 sel9 0 0 vddd vddd load9 sky130_fd_sc_hd__inv_1
xload10 sel10 0 0 vddd vddd load10 sky130_fd_sc_hd__inv_1
xload11 sel11 0 0 vddd vddd load11 sky130_fd_sc_hd__inv_1
xload12 sel12 0 0 vddd vddd load12 sky130_fd_sc_hd__inv_1
xload13 sel13 0 0 vddd vddd load13 sky130_fd_sc_hd__inv_1
xload14 sel14 0 0 vddd vddd load14 sky130_fd_sc_hd__inv_1
xload15 sel15 0 0 vddd vddd load15 sky130_fd_sc_hd__inv_1
xload16 sel16 0 0 vddd vddd load16 sky130_fd_sc_hd__inv_1
xload17 sel17 0 0 vddd vddd load17 sky130_fd_sc_hd__inv_1
xload18 sel18 0 0 vddd vddd load18 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18
tran 50p 590n 0 1n
linearize sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18
let step = time[1] - time[0]

* applied inputs per slot, as in the sources above
compose reset values 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 1 1 1 1 1
compose walking values 1 1 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0
compose index values 4 4 0 0 0 0 0 0 0 0 0 0 0 4 4 18 18 19 19 31 31 2 2 2 2 2 2 2 2
compose code values 0 90 0 15 16 127 128 255 1 8 170 255 255 255 0 0 255 255 255 255 255 255 255 200 200 200 55 55 55

* reference with the two-stage synchroniser, sampled 0.5 ns before each rising edge
let vectors = length(code)
let failures = 0
let meta_walk = 0
let meta_index = 0
let sync_walk = 0
let sync_index = 0
let slot = 0
while slot < vectors
  if reset[slot] = 0
    let meta_walk = 0
    let meta_index = 0
    let sync_walk = 0
    let sync_index = 0
  end
  let upper = floor(code[slot] / 16)
  let expected = code[slot] - 16 * upper + 16 * (2 ^ upper - 1)
  if sync_walk = 1
    let expected = 0
    if sync_index <= 18
      let expected = 2 ^ sync_index
    end
  end

  let point = floor((20e-9 * slot + 9.5e-9) / step + 0.5)
  if point >= length(time)
    echo "error: slot $&slot lies beyond the run"
    quit 1
  end
  let observed = 0
  let bit = 0
  while bit < 19
    if v(sel$&bit)[point] > threshold
      let observed = observed + 2 ^ bit
    end
    let bit = bit + 1
  end
  if observed <> expected
    let failures = failures + 1
    echo "mismatch in slot $&slot: sel = $&observed, expected $&expected"
  end

  if reset[slot] = 1
    let sync_walk = meta_walk
    let sync_index = meta_index
    let meta_walk = walking[slot]
    let meta_index = index[slot]
  end
  let slot = slot + 1
end

echo "failures = $&failures"
echo "vectors = $&vectors"
.endc
.end
