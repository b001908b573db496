decoder cosimulation library alone: bit order of code, widx and sel
.param vdda=1.8

vclk clk 0 pulse(0 {vdda} 10n 100p 100p 9.9n 20n)
vrst_n rst_n 0 pwl(0 0 21n 0 21.1n {vdda})
vwalk walk 0 {vdda}
vlow low 0 0
vhigh high 0 {vdda}

* widx is 5 until 41 ns, then 17
vwidx2 widx2 0 pwl(0 {vdda} 41n {vdda} 41.1n 0)
vwidx4 widx4 0 pwl(0 0 41n 0 41.1n {vdda})

* code is 0x5a until 21 ns, then 0x81
vcode0 code0 0 pwl(0 0 21n 0 21.1n {vdda})
vcode1 code1 0 pwl(0 {vdda} 21n {vdda} 21.1n 0)
vcode3 code3 0 pwl(0 {vdda} 21n {vdda} 21.1n 0)
vcode4 code4 0 pwl(0 {vdda} 21n {vdda} 21.1n 0)
vcode6 code6 0 pwl(0 {vdda} 21n {vdda} 21.1n 0)
vcode7 code7 0 pwl(0 0 21n 0 21.1n {vdda})

.model adc adc_bridge(in_low={vdda/2} in_high={vdda/2} rise_delay=10p fall_delay=10p)
.model core d_cosim(simulation="$ROOT/build/decoder/decoder_cosim.so" delay=1p)
.model dac dac_bridge(out_low=0 out_high={vdda} out_undef={vdda/2} t_rise=20p t_fall=20p)

ain [clk rst_n walk widx4 low widx2 low high code7 code6 low code4 code3 low code1 code0]
+ [d_clk d_rst_n d_walk d_widx4 d_widx3 d_widx2 d_widx1 d_widx0 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] adc
acore [d_clk d_rst_n d_walk d_widx4 d_widx3 d_widx2 d_widx1 d_widx0 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [d_sel18 d_sel17 d_sel16 d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0] core
aout [d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7 d_sel8 d_sel9 d_sel10 d_sel11 d_sel12 d_sel13 d_sel14 d_sel15 d_sel16 d_sel17 d_sel18]
+ [sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18] dac

.control
set num_threads=1
tran 50p 95n 0 50p
linearize sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18
let step = time[1] - time[0]

* under reset code 90, then code 129, then walk to cells 5 and 17
compose sample values 9.5n 29.5n 69.5n 89.5n
compose expected values 506 4081 32 131072
let vectors = length(sample)
let failures = 0
let slot = 0
while slot < vectors
  let point = floor(sample[slot] / step + 0.5)
  let observed = 0
  let bit = 0
  while bit < 19
    if v(sel$&bit)[point] > 0.9
      let observed = observed + 2 ^ bit
    end
    let bit = bit + 1
  end
  if observed <> expected[slot]
    let failures = failures + 1
    echo "mismatch at sample $&slot: sel = $&observed"
  end
  let slot = slot + 1
end
echo "failures = $&failures"
echo "vectors = $&vectors"
.endc
.end
