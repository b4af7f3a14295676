tdc code against start-to-stop delay
* cells: sa_flop ref_buffer tdc
.include header.spice
.include cells.spice

vsupply vdd 0 {vdd}

* start from the reference buffer, 15 ps source edge through 1 kohm
vref refdrive 0 pulse(0 {vdd} 100p 15p 15p 200p 400p)
rref refdrive refpin 1k
xbuffer refpin startdrive vdd 0 ref_buffer
cbridge startdrive 0 {1f*cscale}
vstartsense startdrive start 0

* stop slips 2 ps a cycle against start, from about -40 ps to 130 ps at the pins
vstop stopdrive 0 pulse({vdd} 0 55p 15p 15p 200p 402p)
npstop stopbar stopdrive vdd vdd pmos_lvt l=20n nfin=4
nnstop stopbar stopdrive 0 0 nmos_lvt l=20n nfin=4
cstopbar stopbar 0 {0.15f*cscale}
vstopsense stopbar stop 0

xtdc start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 tdc

* last sample near 85*402 + 55 + 30 + 390 ps
.tran 2p 34700p
.option method=trap

.control
run
let half = v(vdd)[0]/2
let low = v(vdd)[0]*0.2
let high = v(vdd)[0]*0.8

* line delay of the first edge
meas tran tfirst when v(xtdc.tap0)=$&half fall=1 > /dev/null
meas tran tlast when v(xtdc.tap15)=$&half rise=1 > /dev/null
let lsb_line_ps = (tlast - tfirst)/15*1e12
print lsb_line_ps

* pin loads and start edge
meas tran qstart integ i(vstartsense) from=100p to=300p > /dev/null
let start_load_ff = qstart/v(vdd)[0]*1e15
meas tran qstop integ i(vstopsense) from=55p to=255p > /dev/null
let stop_load_ff = qstop/v(vdd)[0]*1e15
print start_load_ff stop_load_ff
meas tran tlow when v(start)=$&low rise=1 > /dev/null
meas tran thigh when v(start)=$&high rise=1 > /dev/null
let start_rise_ps = (thigh - tlow)*1e12
print start_rise_ps

* code sweep
let cycles = 86
let bubbles = 0
let nonmonotonic = 0
let skips = 0
let previous = -1
let previousdelay = 0
let lowcode = 16
let highcode = 0
let tfirststep = 0
let tlaststep = 0
let tmiddle = 0
let cycle = 0
while cycle lt cycles
  let edge = cycle + 1
  meas tran tstart when v(start)=$&half rise=$&edge > /dev/null
  meas tran tstop when v(stop)=$&half rise=$&edge > /dev/null
  let delay = (tstop - tstart)*1e12
  let tsample = tstop + 390e-12
  let code = 0
  let lastbit = 1
  let bit = 0
  while bit lt 16
    meas tran level find v(q$&bit) at=$&tsample > /dev/null
    let one = level gt half
    let code = code + one
    if one gt lastbit
      let bubbles = bubbles + 1
    end
    let lastbit = one
    let bit = bit + 1
  end
  if cycle gt 0
    if code lt previous
      let nonmonotonic = nonmonotonic + 1
    end
    if code gt previous + 1
      let skips = skips + 1
    end
    if previous eq 0
      if code ge 1
        let tfirststep = (delay + previousdelay)/2
      end
    end
    if previous le 7
      if code ge 8
        let tmiddle = (delay + previousdelay)/2
      end
    end
    if previous le 15
      if code ge 16
        let tlaststep = (delay + previousdelay)/2
      end
    end
  end
  if code lt lowcode
    let lowcode = code
  end
  if code gt highcode
    let highcode = code
  end
  let previous = code
  let previousdelay = delay
  let tenths = floor(delay*10 + 0.5)
  if tenths lt 0
    let tenths = -tenths
    echo code_at_m$&tenths = $&code
  else
    echo code_at_$&tenths = $&code
  end
  let cycle = cycle + 1
end
let lsb_code_ps = (tlaststep - tfirststep)/15
let delay_code_7p5_ps = tmiddle
print bubbles nonmonotonic skips lowcode highcode
print lsb_code_ps delay_code_7p5_ps
.endc
.end
