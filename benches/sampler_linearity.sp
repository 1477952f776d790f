brasar sampler linearity: a coherent sine from reset on, the held sample of each frame's MSB trial

.include ../spice/brasar_core.spice
.include brasar_top.spice
.include fixture.spice

* RECORD
* A record of record_frames coherent frames holds fin_cycles periods of the sine. It is
* simulated in runs of run_frames frames, run run_index of them here, each behind one
* warm-up frame that is not printed.
.param fin_cycles=29
.param record_frames=64
.param run_frames=16
.param run_index=0
.param input_dbfs=-1
.param vin_cm=0.75

.param frame_period={13*period}
.param fin={fin_cycles/(record_frames*frame_period)}
.param vin_amp={vref*pwr(10, input_dbfs/20)}
.param t_first_frame={38.96n + period}
.param t_stop={t_first_frame + (run_frames*13 + 3)*period}

* The sine runs from time 0, so it is already there in the tracking during reset and the
* first frame. Its phase at the warm-up frame continues the record from the run before.
.param warmup_frame={run_index*run_frames - 1}
.param vin_phase={360*fin_cycles*warmup_frame/record_frames - 360*fin*t_first_frame}

* INPUT THROUGH THE SOURCE IMPEDANCE
vinp vinp_bench 0 sin({vin_cm} {vin_amp/2} {fin} 0 0 {vin_phase})
vinn vinn_bench 0 sin({vin_cm} {vin_amp/2} {fin} 0 0 {vin_phase + 180})
rinp vinp_bench vinp 1k
rinn vinn_bench vinn 1k

* NO POWER-DOWN
vpd pd_bench 0 0
rpd pd_bench pd 50

* RESET
vrst rst_bench 0 pwl(0 0 95n 0 96n {vdd})
rrst rst_bench rst_n 50

.csparam run_frames={run_frames}
.csparam t_first_frame={t_first_frame}
.csparam frame_period={frame_period}
.csparam clock_period={period}
.csparam fire_level={0.1*vdd}

.save v(xadc.xcore.top_p) v(xadc.xcore.top_n) v(xadc.xcore.cmp_clk)
.tran 2n {t_stop} 0 10n

* HELD SAMPLE
* The comparator fires on the falling edge of clock 2 with the DAC at midscale. The sample
* is read where its clock passes a tenth of the supply on the way up, before the latch
* kicks the top plates.
.control
run
let clock_period_ns = clock_period*1e9
print clock_period_ns
let held_diff = v(xadc.xcore.top_n) - v(xadc.xcore.top_p)
let frame = 1
while frame <= run_frames
  let clock_two = t_first_frame + frame*frame_period + 2*clock_period
  unlet held
  unlet held_at
  meas tran held find held_diff when v(xadc.xcore.cmp_clk)=$&fire_level rise=1 td=$&clock_two
  meas tran held_at when v(xadc.xcore.cmp_clk)=$&fire_level rise=1 td=$&clock_two
  let held_$&frame = held
  let held_ns_$&frame = (held_at - t_first_frame - frame*frame_period)*1e9
  print held_$&frame
  print held_ns_$&frame
  let frame = frame + 1
end
.endc
.end
