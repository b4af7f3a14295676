phase_path start-up, delay, duty cycle and input load at 4 GHz
* cells: clock_converter phase_gate phase_buffer phase_path
.include header.spice
.include cells.spice

.param period=250p
.param edge=40p
.param low={vdd-0.3}

* supply ramps up with the clock already running
vsupply vdd 0 pwl(0 0 100p {vdd})

* ring-like differential drive, 24 ps 20 to 80% edges through 1 kohm
vpdrive pdrive 0 pulse({low} {vdd} 0 {edge} {edge} {period/2-edge} {period})
vndrive ndrive 0 pulse({vdd} {low} 0 {edge} {edge} {period/2-edge} {period})
rp pdrive psense 1k
rn ndrive nsense 1k
vpcurrent psense inp 0
vncurrent nsense inn 0

xpath inp inn vdd out vdd 0 phase_path
cload out 0 1f

* measurement only
bdiff diff 0 v=v(inp)-v(inn)

.tran 1p 12n
.control
run
linearize v(vdd) v(diff) v(out) i(vpcurrent) i(vncurrent) i(vsupply)
let half = 0.5*v(vdd)[length(time)-1]
let points = length(time)

* rising crossings of the input difference, edges of out, input charge
let count = 46
let crossings = vector(count)
let rises = vector(count)
let falls = vector(count)
let found = 0
let ready = 0
let charge_p = 0
let charge_n = 0
let energy = 0
let k = 1
while k < points
  if v(diff)[k-1] < 0 and v(diff)[k] >= 0 and found < count
    let crossings[found] = time[k-1] + v(diff)[k-1]/(v(diff)[k-1] - v(diff)[k])*(time[k] - time[k-1])
    let ready = 1
  end
  if v(out)[k-1] < half and v(out)[k] >= half and ready > 0
    let rises[found] = time[k-1] + (half - v(out)[k-1])/(v(out)[k] - v(out)[k-1])*(time[k] - time[k-1])
    let found = found + 1
    let ready = 0
  end
  if v(out)[k-1] >= half and v(out)[k] < half and found > 0
    let falls[found-1] = time[k-1] + (v(out)[k-1] - half)/(v(out)[k-1] - v(out)[k])*(time[k] - time[k-1])
  end
  if time[k] > 11.25n and time[k] <= 11.375n
    let charge_p = charge_p + i(vpcurrent)[k]*(time[k] - time[k-1])
    let charge_n = charge_n + i(vncurrent)[k]*(time[k] - time[k-1])
  end
  if time[k] > 10.75n and time[k] <= 11.75n
    let energy = energy - v(vdd)[k]*i(vsupply)[k]*(time[k] - time[k-1])
  end
  let k = k + 1
end

* settling of the rising-edge delay
let delays = rises - crossings
let final = delays[found-1]
let settled = 0
let settled_coarse = 0
let k = 0
while k < found
  if abs(delays[k] - final) > 0.1e-12
    let settled = crossings[k]
  end
  if abs(delays[k] - final) > 1e-12
    let settled_coarse = crossings[k]
  end
  let k = k + 1
end

let delay_ps = final*1e12
let duty_pct = 100*(falls[found-2] - rises[found-2])/(rises[found-1] - rises[found-2])
let inp_load_ff = abs(charge_p)/0.3*1e15
let inn_load_ff = abs(charge_n)/0.3*1e15
let settle_ns = settled*1e9
let settle_1ps_ns = settled_coarse*1e9
let power_uw = energy/1n*1e6
print delay_ps duty_pct inp_load_ff inn_load_ff settle_ns settle_1ps_ns power_uw
.endc
.end
