* pulse_ring startup testbench
* ==============================================================================
* startup.spice    Supply ramp to single-pulse mode, at most 42 rotations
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

* The ring's regenerative edges need gear integration and a tolerance under
* ngspice's default. With trapezoidal integration at reltol 1e-3 the
* schematic ring fell into bursts with neurons 9 us apart, and gear at 1e-3
* moved a stage gap by 0.7 % against reltol and the step divided by four.
* Gear at 3e-4 moved no startup figure by more than 0.14 % at any corner.
* KLU solves the same system as the default sparse solver, in about three
* quarters of the time.
.option reltol=3e-4 method=gear klu

.control
set wr_singlescale
set wr_vecnames

* Ring run
let level  = 1.65
let step   = 0.5u
let most   = 42
let window = 10

* A ring that stops firing ends at cap, most periods at the least rate of
* 2 kHz.
let cap    = most / 2e3

* A copy of this deck with early set to 0 runs to most rotations, as the
* reference for a run that ended early.
let early  = 1
source benches/ring/until_settled.spice
let timepoints = length(time)
echo "rotations = $&rotations"
echo "timepoints = $&timepoints"

* Rate over the last ten rotations, of a ring still firing at the end
let ended = time[length(time) - 1]
if (rotations ge 11) and (ended lt cap)
  let last  = rotations
  let first = rotations - 10
  meas tran tfirst when v(xdut.sense)=1.65 rise=$&first
  meas tran tlast  when v(xdut.sense)=1.65 rise=$&last
  let rate_khz = 10 / (tlast - tfirst) / 1e3
  echo "rate_khz = $&rate_khz"
end

* VREP start, from the ramp's end to the first sample within 5 mV of
* VREP's mean over the last ten rotations. Each spike of the ring moves VREP
* by about 12 mV peak to peak on the extracted ring, so the figure takes the
* first entry into the band and not the last exit from it.
if (rotations ge 11) and (ended lt cap)
  let ramp_end = 100u
  meas tran vrep_settled avg v(xdut.xbias.vrep) from=$&tfirst to=$&tlast
  let vrep    = v(xdut.xbias.vrep)
  let count   = length(vrep)
  let inside  = (abs(vrep - vrep_settled) le 5m) and (time gt ramp_end)
  let entered = vecmin(inside * vector(count) + (1 - inside) * count)
  if entered lt count
    let vrep_start_ms = (time[entered] - ramp_end) * 1e3
    echo "vrep_start_ms = $&vrep_start_ms"
  end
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
