phase_path gate toggled at sixteen moments across the cycle at 4 GHz
* cells: clock_converter phase_gate phase_buffer phase_path
.include header.spice
.include cells.spice

.param period=250p
.param edge=40p
.param low={vdd-0.3}

vsupply vdd 0 {vdd}
vpdrive pdrive 0 pulse({low} {vdd} 0 {edge} {edge} {period/2-edge} {period})
vndrive ndrive 0 pulse({vdd} {low} 0 {edge} {edge} {period/2-edge} {period})
rp pdrive inp 1k
rn ndrive inn 1k

* enable from a code driver, each toggle 15.6 ps later in the cycle than the one before
venable edrive 0 pwl(0 {vdd} 1500p {vdd} 1515p 0 2531.25p 0 2546.25p {vdd} 3562.5p {vdd} 3577.5p 0
+ 4593.75p 0 4608.75p {vdd} 5625p {vdd} 5640p 0 6656.25p 0 6671.25p {vdd} 7687.5p {vdd} 7702.5p 0
+ 8718.75p 0 8733.75p {vdd} 9515p {vdd} 9530p 0 10546.25p 0 10561.25p {vdd} 11577.5p {vdd} 11592.5p 0
+ 12608.75p 0 12623.75p {vdd} 13640p {vdd} 13655p 0 14671.25p 0 14686.25p {vdd} 15702.5p {vdd} 15717.5p 0
+ 16733.75p 0 16748.75p {vdd})
renable edrive en 1k

xpath inp inn en out vdd 0 phase_path
cload out 0 1f

.tran 1p 17.5n
.control
run
linearize v(vdd) v(out)
let supply = v(vdd)[length(time)-1]
let half = 0.5*supply
let low_mark = 0.2*supply
let high_mark = 0.8*supply
let points = length(time)

* every high pulse after 1 ns, and rises that stop short of 80%
let pulses = 0
let short_pulses = 0
let shortest = 1
let partial = 0
let armed = 0
let started = 0
let k = 1
while k < points
  if time[k] > 1n
    if v(out)[k-1] < low_mark and v(out)[k] >= low_mark
      let armed = 1
    end
    if v(out)[k-1] < high_mark and v(out)[k] >= high_mark
      let armed = 0
    end
    if v(out)[k-1] >= low_mark and v(out)[k] < low_mark and armed > 0
      let partial = partial + 1
      let armed = 0
    end
    if v(out)[k-1] < half and v(out)[k] >= half
      let started = time[k]
    end
    if v(out)[k-1] >= half and v(out)[k] < half and started > 0
      let width = time[k] - started
      let pulses = pulses + 1
      if width < shortest
        let shortest = width
      end
      if width < 0.4*250p
        let short_pulses = short_pulses + 1
      end
    end
  end
  let k = k + 1
end

let shortest_pulse_ps = shortest*1e12
print pulses short_pulses partial shortest_pulse_ps
.endc
.end
