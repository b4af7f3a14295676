bb_comparator decision against edge skew in both chop states
* cells: sa_flop bb_comparator
.include header.spice
.include cells.spice

vsupply vdd 0 {vdd}

* b slips 0.5 ps a cycle against a, skew from -20 ps to +20 ps
va adrive 0 pulse(0 {vdd} 100p 15p 15p 100p 200p)
vb bdrive 0 pulse(0 {vdd} 80p 15p 15p 100p 200.5p)
npa1 abar adrive vdd vdd pmos_lvt l=20n nfin=2
nna1 abar adrive 0 0 nmos_lvt l=20n nfin=2
npa2 a abar vdd vdd pmos_lvt l=20n nfin=2
nna2 a abar 0 0 nmos_lvt l=20n nfin=2
npb1 bbar bdrive vdd vdd pmos_lvt l=20n nfin=2
nnb1 bbar bdrive 0 0 nmos_lvt l=20n nfin=2
npb2 b bbar vdd vdd pmos_lvt l=20n nfin=2
nnb2 b bbar 0 0 nmos_lvt l=20n nfin=2
cabar abar 0 {0.15f*cscale}
ca a 0 {0.15f*cscale}
cbbar bbar 0 {0.15f*cscale}
cb b 0 {0.15f*cscale}

* both chop states on the same edges, and a disabled copy
xdirect a b 0 vdd qdirect vdd 0 bb_comparator
xswapped a b vdd vdd qswapped vdd 0 bb_comparator
xdisabled a b 0 0 qdisabled vdd 0 bb_comparator

.tran 1p 16400p

.control
run
let half = v(vdd)[0]/2
let thdirect = 100
let thswapped = 100
let lastdirect = -1
let lastswapped = -1
let flipsdirect = 0
let flipsswapped = 0
let cycle = 0
while cycle lt 81
  let tsample = cycle*200e-12 + 285e-12
  let skew = cycle*0.5 - 20
  meas tran vdirect find v(qdirect) at=$&tsample > /dev/null
  meas tran vswapped find v(qswapped) at=$&tsample > /dev/null
  let onedirect = vdirect gt half
  let oneswapped = vswapped gt half
  if lastdirect ge 0
    if onedirect ne lastdirect
      let flipsdirect = flipsdirect + 1
      let thdirect = skew - 0.25
    end
    if oneswapped ne lastswapped
      let flipsswapped = flipsswapped + 1
      let thswapped = skew - 0.25
    end
  end
  let lastdirect = onedirect
  let lastswapped = oneswapped
  let cycle = cycle + 1
end
let threshold_chop0_ps = thdirect
let threshold_chop1_ps = thswapped
let threshold_mean_ps = (thdirect + thswapped)/2
print threshold_chop0_ps threshold_chop1_ps threshold_mean_ps flipsdirect flipsswapped
meas tran clockpeak max v(xdisabled.clock) > /dev/null
let disabled_clock_peak_mv = clockpeak*1000
print disabled_clock_peak_mv
.endc
.end
