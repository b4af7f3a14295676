phase_path delay and duty cycle from 2.5 to 4.8 GHz, ring and 1.5 times slower sub-line edges
* cells: clock_converter phase_gate phase_buffer phase_path
.include header.spice
.include cells.spice

.param low={vdd-0.3}
vsupply vdd 0 {vdd}

* 2.5 GHz, 24 ps 20 to 80% edges
vp_f25 pdrive_f25 0 pulse({low} {vdd} 0 40.0p 40.0p 160.00p 400.00p)
vn_f25 ndrive_f25 0 pulse({vdd} {low} 0 40.0p 40.0p 160.00p 400.00p)
rp_f25 pdrive_f25 inp_f25 1k
rn_f25 ndrive_f25 inn_f25 1k
xf25 inp_f25 inn_f25 vdd out_f25 vdd 0 phase_path
cload_f25 out_f25 0 1f
bdiff_f25 diff_f25 0 v=v(inp_f25)-v(inn_f25)

* 2.5 GHz, 36 ps 20 to 80% edges
vp_f25_slow pdrive_f25_slow 0 pulse({low} {vdd} 0 60.0p 60.0p 140.00p 400.00p)
vn_f25_slow ndrive_f25_slow 0 pulse({vdd} {low} 0 60.0p 60.0p 140.00p 400.00p)
rp_f25_slow pdrive_f25_slow inp_f25_slow 1k
rn_f25_slow ndrive_f25_slow inn_f25_slow 1k
xf25_slow inp_f25_slow inn_f25_slow vdd out_f25_slow vdd 0 phase_path
cload_f25_slow out_f25_slow 0 1f
bdiff_f25_slow diff_f25_slow 0 v=v(inp_f25_slow)-v(inn_f25_slow)

* 4 GHz, 24 ps 20 to 80% edges
vp_f40 pdrive_f40 0 pulse({low} {vdd} 0 40.0p 40.0p 85.00p 250.00p)
vn_f40 ndrive_f40 0 pulse({vdd} {low} 0 40.0p 40.0p 85.00p 250.00p)
rp_f40 pdrive_f40 inp_f40 1k
rn_f40 ndrive_f40 inn_f40 1k
xf40 inp_f40 inn_f40 vdd out_f40 vdd 0 phase_path
cload_f40 out_f40 0 1f
bdiff_f40 diff_f40 0 v=v(inp_f40)-v(inn_f40)

* 4 GHz, 36 ps 20 to 80% edges
vp_f40_slow pdrive_f40_slow 0 pulse({low} {vdd} 0 60.0p 60.0p 65.00p 250.00p)
vn_f40_slow ndrive_f40_slow 0 pulse({vdd} {low} 0 60.0p 60.0p 65.00p 250.00p)
rp_f40_slow pdrive_f40_slow inp_f40_slow 1k
rn_f40_slow ndrive_f40_slow inn_f40_slow 1k
xf40_slow inp_f40_slow inn_f40_slow vdd out_f40_slow vdd 0 phase_path
cload_f40_slow out_f40_slow 0 1f
bdiff_f40_slow diff_f40_slow 0 v=v(inp_f40_slow)-v(inn_f40_slow)

* 4.8 GHz, 24 ps 20 to 80% edges
vp_f48 pdrive_f48 0 pulse({low} {vdd} 0 40.0p 40.0p 64.17p 208.33p)
vn_f48 ndrive_f48 0 pulse({vdd} {low} 0 40.0p 40.0p 64.17p 208.33p)
rp_f48 pdrive_f48 inp_f48 1k
rn_f48 ndrive_f48 inn_f48 1k
xf48 inp_f48 inn_f48 vdd out_f48 vdd 0 phase_path
cload_f48 out_f48 0 1f
bdiff_f48 diff_f48 0 v=v(inp_f48)-v(inn_f48)

* 4.8 GHz, 36 ps 20 to 80% edges
vp_f48_slow pdrive_f48_slow 0 pulse({low} {vdd} 0 60.0p 60.0p 44.17p 208.33p)
vn_f48_slow ndrive_f48_slow 0 pulse({vdd} {low} 0 60.0p 60.0p 44.17p 208.33p)
rp_f48_slow pdrive_f48_slow inp_f48_slow 1k
rn_f48_slow ndrive_f48_slow inn_f48_slow 1k
xf48_slow inp_f48_slow inn_f48_slow vdd out_f48_slow vdd 0 phase_path
cload_f48_slow out_f48_slow 0 1f
bdiff_f48_slow diff_f48_slow 0 v=v(inp_f48_slow)-v(inn_f48_slow)

.tran 1p 8n
.control
run
linearize v(vdd) v(diff_f25) v(out_f25) v(diff_f25_slow) v(out_f25_slow) v(diff_f40) v(out_f40) v(diff_f40_slow) v(out_f40_slow) v(diff_f48) v(out_f48) v(diff_f48_slow) v(out_f48_slow)
let half = 0.5*v(vdd)[length(time)-1]
let points = length(time)

* last full cycle of each path
let names = 0
let cross = 0
let rise = 0
let fall = 0
let next = 0
let k = points - 1100
while k < points
  if v(diff_f25)[k-1] < 0 and v(diff_f25)[k] >= 0 and cross = 0
    let cross = time[k-1] + v(diff_f25)[k-1]/(v(diff_f25)[k-1] - v(diff_f25)[k])*(time[k] - time[k-1])
  end
  if v(out_f25)[k-1] < half and v(out_f25)[k] >= half and cross > 0
    let edge = time[k-1] + (half - v(out_f25)[k-1])/(v(out_f25)[k] - v(out_f25)[k-1])*(time[k] - time[k-1])
    if rise = 0
      let rise = edge
    else
      if next = 0
        let next = edge
      end
    end
  end
  if v(out_f25)[k-1] >= half and v(out_f25)[k] < half and rise > 0 and fall = 0
    let fall = time[k]
  end
  let k = k + 1
end
let delay_f25_ps = (rise - cross)*1e12
let duty_f25_pct = 100*(fall - rise)/(next - rise)
print delay_f25_ps duty_f25_pct

let cross = 0
let rise = 0
let fall = 0
let next = 0
let k = points - 1100
while k < points
  if v(diff_f25_slow)[k-1] < 0 and v(diff_f25_slow)[k] >= 0 and cross = 0
    let cross = time[k-1] + v(diff_f25_slow)[k-1]/(v(diff_f25_slow)[k-1] - v(diff_f25_slow)[k])*(time[k] - time[k-1])
  end
  if v(out_f25_slow)[k-1] < half and v(out_f25_slow)[k] >= half and cross > 0
    let edge = time[k-1] + (half - v(out_f25_slow)[k-1])/(v(out_f25_slow)[k] - v(out_f25_slow)[k-1])*(time[k] - time[k-1])
    if rise = 0
      let rise = edge
    else
      if next = 0
        let next = edge
      end
    end
  end
  if v(out_f25_slow)[k-1] >= half and v(out_f25_slow)[k] < half and rise > 0 and fall = 0
    let fall = time[k]
  end
  let k = k + 1
end
let delay_f25_slow_ps = (rise - cross)*1e12
let duty_f25_slow_pct = 100*(fall - rise)/(next - rise)
print delay_f25_slow_ps duty_f25_slow_pct

let cross = 0
let rise = 0
let fall = 0
let next = 0
let k = points - 1100
while k < points
  if v(diff_f40)[k-1] < 0 and v(diff_f40)[k] >= 0 and cross = 0
    let cross = time[k-1] + v(diff_f40)[k-1]/(v(diff_f40)[k-1] - v(diff_f40)[k])*(time[k] - time[k-1])
  end
  if v(out_f40)[k-1] < half and v(out_f40)[k] >= half and cross > 0
    let edge = time[k-1] + (half - v(out_f40)[k-1])/(v(out_f40)[k] - v(out_f40)[k-1])*(time[k] - time[k-1])
    if rise = 0
      let rise = edge
    else
      if next = 0
        let next = edge
      end
    end
  end
  if v(out_f40)[k-1] >= half and v(out_f40)[k] < half and rise > 0 and fall = 0
    let fall = time[k]
  end
  let k = k + 1
end
let delay_f40_ps = (rise - cross)*1e12
let duty_f40_pct = 100*(fall - rise)/(next - rise)
print delay_f40_ps duty_f40_pct

let cross = 0
let rise = 0
let fall = 0
let next = 0
let k = points - 1100
while k < points
  if v(diff_f40_slow)[k-1] < 0 and v(diff_f40_slow)[k] >= 0 and cross = 0
    let cross = time[k-1] + v(diff_f40_slow)[k-1]/(v(diff_f40_slow)[k-1] - v(diff_f40_slow)[k])*(time[k] - time[k-1])
  end
  if v(out_f40_slow)[k-1] < half and v(out_f40_slow)[k] >= half and cross > 0
    let edge = time[k-1] + (half - v(out_f40_slow)[k-1])/(v(out_f40_slow)[k] - v(out_f40_slow)[k-1])*(time[k] - time[k-1])
    if rise = 0
      let rise = edge
    else
      if next = 0
        let next = edge
      end
    end
  end
  if v(out_f40_slow)[k-1] >= half and v(out_f40_slow)[k] < half and rise > 0 and fall = 0
    let fall = time[k]
  end
  let k = k + 1
end
let delay_f40_slow_ps = (rise - cross)*1e12
let duty_f40_slow_pct = 100*(fall - rise)/(next - rise)
print delay_f40_slow_ps duty_f40_slow_pct

let cross = 0
let rise = 0
let fall = 0
let next = 0
let k = points - 1100
while k < points
  if v(diff_f48)[k-1] < 0 and v(diff_f48)[k] >= 0 and cross = 0
    let cross = time[k-1] + v(diff_f48)[k-1]/(v(diff_f48)[k-1] - v(diff_f48)[k])*(time[k] - time[k-1])
  end
  if v(out_f48)[k-1] < half and v(out_f48)[k] >= half and cross > 0
    let edge = time[k-1] + (half - v(out_f48)[k-1])/(v(out_f48)[k] - v(out_f48)[k-1])*(time[k] - time[k-1])
    if rise = 0
      let rise = edge
    else
      if next = 0
        let next = edge
      end
    end
  end
  if v(out_f48)[k-1] >= half and v(out_f48)[k] < half and rise > 0 and fall = 0
    let fall = time[k]
  end
  let k = k + 1
end
let delay_f48_ps = (rise - cross)*1e12
let duty_f48_pct = 100*(fall - rise)/(next - rise)
print delay_f48_ps duty_f48_pct

let cross = 0
let rise = 0
let fall = 0
let next = 0
let k = points - 1100
while k < points
  if v(diff_f48_slow)[k-1] < 0 and v(diff_f48_slow)[k] >= 0 and cross = 0
    let cross = time[k-1] + v(diff_f48_slow)[k-1]/(v(diff_f48_slow)[k-1] - v(diff_f48_slow)[k])*(time[k] - time[k-1])
  end
  if v(out_f48_slow)[k-1] < half and v(out_f48_slow)[k] >= half and cross > 0
    let edge = time[k-1] + (half - v(out_f48_slow)[k-1])/(v(out_f48_slow)[k] - v(out_f48_slow)[k-1])*(time[k] - time[k-1])
    if rise = 0
      let rise = edge
    else
      if next = 0
        let next = edge
      end
    end
  end
  if v(out_f48_slow)[k-1] >= half and v(out_f48_slow)[k] < half and rise > 0 and fall = 0
    let fall = time[k]
  end
  let k = k + 1
end
let delay_f48_slow_ps = (rise - cross)*1e12
let duty_f48_slow_pct = 100*(fall - rise)/(next - rise)
print delay_f48_slow_ps duty_f48_slow_pct

let slow_edge_shift_ps = delay_f40_slow_ps - delay_f40_ps
print slow_edge_shift_ps
.endc
.end
