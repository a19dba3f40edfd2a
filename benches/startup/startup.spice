* pulse_ring startup testbench
* ==============================================================================
* startup.spice    Supply ramp to single-pulse mode, 45 rotations
* ==============================================================================

.param vdd=3.3

* Supply ramp, IBIAS drawn from VDD
vdd    vdd   0 pwl(0 0 100u {vdd})
ibias  vdd   ibias pwl(0 0 100u 100n)
vkick  kick  0 0

xdut vdd 0 ibias kick out1 out2 out3 out4 out5 out6 pulse_ring

* Pin loads
cout1 out1 0 100f
cout2 out2 0 100f
cout3 out3 0 100f
cout4 out4 0 100f
cout5 out5 0 100f
cout6 out6 0 100f

* The ring's regenerative edges need a tight tolerance: at the default reltol
* of 1e-3 neurons fired early and the spike was lost at ss_cold, and neither
* happened at 1e-4 with gear integration
.option reltol=1e-4 method=gear

.control
set wr_singlescale
set wr_vecnames

* Counts and limits
let rotations = 0
let target    = 45
let tstop     = 22.5e-3
let level     = 1.65

* Stop at every SENSE crossing, count the rising ones
stop when v(xdut.sense) > 1.65
tran 0.5u 22.5e-3
let high = 1
while high > 0
  let now = time[length(time) - 1]
  if now >= tstop - 1e-9
    break
  end
  if v(xdut.sense)[length(time) - 1] > level
    let rotations = rotations + 1
    if rotations >= target
      break
    end
    delete all
    stop when v(xdut.sense) < 1.65
  else
    delete all
    stop when v(xdut.sense) > 1.65
  end
  resume
end

* Rate over the last ten rotations
if rotations >= 11
  let last  = rotations
  let first = rotations - 10
  meas tran tfirst when v(xdut.sense)=1.65 rise=$&first
  meas tran tlast  when v(xdut.sense)=1.65 rise=$&last
  let rate_khz = 10 / (tlast - tfirst) / 1e3
  echo "rate_khz = $&rate_khz"
end

* Waveforms for the post script
let out1  = v(out1)
let out2  = v(out2)
let out3  = v(out3)
let out4  = v(out4)
let out5  = v(out5)
let out6  = v(out6)
let sense = v(xdut.sense)
let ivdd  = -i(vdd)
wrdata startup.data out1 out2 out3 out4 out5 out6 sense ivdd
.endc

.end
