sa_flop decision, clk-to-q and input load
* cells: sa_flop
.include header.spice
.include cells.spice

vsupply vdd 0 {vdd}

* clocks with 15 ps edges through 1 kohm
vclk clkdrive 0 pulse(0 {vdd} 185p 15p 15p 235p 500p)
rclk clkdrive clk 1k

* 0.5 mV differential input, alternating sign
vinp inpdrive 0 pwl(0 {vdd*0.5} 40p {vdd*0.5} 60p {vdd*0.5+0.25m} 540p {vdd*0.5+0.25m} 560p {vdd*0.5-0.25m} 1040p {vdd*0.5-0.25m} 1060p {vdd*0.5+0.25m} 1540p {vdd*0.5+0.25m} 1560p {vdd*0.5-0.25m} 2040p {vdd*0.5-0.25m} 2060p {vdd*0.8+0.25m} 2540p {vdd*0.8+0.25m} 2560p {vdd*0.8-0.25m})
vinn inndrive 0 pwl(0 {vdd*0.5} 40p {vdd*0.5} 60p {vdd*0.5-0.25m} 540p {vdd*0.5-0.25m} 560p {vdd*0.5+0.25m} 1040p {vdd*0.5+0.25m} 1060p {vdd*0.5-0.25m} 1540p {vdd*0.5-0.25m} 1560p {vdd*0.5+0.25m} 2040p {vdd*0.5+0.25m} 2060p {vdd*0.8-0.25m} 2540p {vdd*0.8-0.25m} 2560p {vdd*0.8+0.25m})
rinp inpdrive inp 100
rinn inndrive inn 100
xflop clk inp inn q qb vdd 0 sa_flop

* 0.5 mV against the sign of a rail-to-rail input in the cycle before
vafterp afterpdrive 0 pwl(0 {vdd} 540p {vdd} 560p {vdd*0.5-0.25m} 1040p {vdd*0.5-0.25m} 1060p {vdd*0.5} 1540p {vdd*0.5} 1560p {vdd*0.5-0.25m} 2040p {vdd*0.5-0.25m} 2060p {vdd*0.5} 2540p {vdd*0.5} 2560p {vdd*0.5+0.25m})
vaftern afterndrive 0 pwl(0 {vdd*0.5} 540p {vdd*0.5} 560p {vdd*0.5+0.25m} 1040p {vdd*0.5+0.25m} 1060p 0 1540p 0 1560p {vdd*0.5+0.25m} 2040p {vdd*0.5+0.25m} 2060p {vdd} 2540p {vdd} 2560p {vdd*0.5-0.25m})
rafterp afterpdrive afterp 100
raftern afterndrive aftern 100
xafter clk afterp aftern qafter qbafter vdd 0 sa_flop

* large input for the fast clk-to-q
vbig bigdrive 0 pwl(0 {vdd*0.5+25m} 1540p {vdd*0.5+25m} 1560p {vdd*0.5-25m})
xbig clk bigdrive cm qbig qbbig vdd 0 sa_flop
vcm cm 0 {vdd*0.5}

* input load, inp ramped with clk low and again with clk high
vramp ramp 0 pwl(0 0 1000p 0 1050p {vdd} 1230p {vdd} 1280p 0)
xload clk ramp cm qload qbload vdd 0 sa_flop

* clk load, inputs at mid supply
vclkramp clkramp 0 pwl(0 0 1000p 0 1050p {vdd})
xclkload clkramp cm cm qclk qbclk vdd 0 sa_flop

.tran 1p 3000p
.control
run
let supply = v(vdd)[0]
let half = supply/2
let errors = 0
let k = 0
while k lt 6
  let tsample = k*500e-12 + 420e-12
  let tlow = k*500e-12 + 495e-12
  meas tran vq find v(q) at=$&tsample > /dev/null
  meas tran vqlow find v(q) at=$&tlow > /dev/null
  let expect = (1 - (k % 2)) * supply
  if abs(vq - expect) gt 0.5*supply
    let errors = errors + 1
  end
  if abs(vqlow - expect) gt 0.5*supply
    let errors = errors + 1
  end
  let k = k + 1
end
let decision_errors = errors
print decision_errors

let errors = 0
let expectafter = vector(6)*0
let expectafter[0] = 1
let expectafter[2] = 1
let expectafter[5] = 1
let k = 0
while k lt 6
  let tsample = k*500e-12 + 420e-12
  meas tran vq find v(qafter) at=$&tsample > /dev/null
  if abs(vq - expectafter[k]*supply) gt 0.5*supply
    let errors = errors + 1
  end
  let k = k + 1
end
let history_errors = errors
print history_errors

meas tran tclk when v(clk)=$&half rise=2 > /dev/null
meas tran tq when v(q)=$&half fall=1 td=600p > /dev/null
let clk_to_q_small_ps = (tq - tclk)*1e12
print clk_to_q_small_ps
meas tran tclk4 when v(clk)=$&half rise=4 > /dev/null
meas tran tqbig when v(qbbig)=$&half rise=1 td=1600p > /dev/null
let clk_to_q_large_ps = (tqbig - tclk4)*1e12
print clk_to_q_large_ps

meas tran qlow integ i(vramp) from=995p to=1150p > /dev/null
meas tran qhigh integ i(vramp) from=1225p to=1390p > /dev/null
let inp_cap_clk_low_ff = -qlow/supply*1e15
let inp_cap_clk_high_ff = qhigh/supply*1e15
print inp_cap_clk_low_ff inp_cap_clk_high_ff
meas tran qclk integ i(vclkramp) from=995p to=1150p > /dev/null
let clk_cap_ff = -qclk/supply*1e15
print clk_cap_ff
.endc
.end
