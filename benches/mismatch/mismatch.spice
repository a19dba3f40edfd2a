* pulse_ring neuron mismatch testbench
* ==============================================================================
* mismatch.spice    Timing currents and firing points of two neurons
* ==============================================================================

.param vdd=3.3

* Bias network, IBIAS drawn from VDD, SENSE low
vdd    vdd   0     {vdd}
ibias  vdd   ibias 100n
vsense sense 0     0
xbias  ibias sense vbias vb1 nb pb vint vdd 0 ring_bias

* Two neurons on the network's NB and PB
vvb    vb    0     0.74
vin    in    0     0
vkick  kick  0     0
xn1    in kick out1 sense1 vb nb pb vdd 0 neuron
xn2    in kick out2 sense2 vb nb pb vdd 0 neuron

* Both membranes follow one level, each through its own ammeter
vforce force   0     0.74
vmem1  xn1.mem force 0
vmem2  xn2.mem force 0

* Without this start, the first Newton steps of the operating point reached
* 1e157 V on the steering resistors of the bias network in 2 of 30 samples,
* and the xhigh_po body model overflowed.
.nodeset v(xbias.vref)=0.38 v(xbias.rt)=0.92

* Every operating point here still falls back to gmin stepping. With the
* default solver its Newton steps overflowed the xhigh_po body model
* (1.2e200 V squared) in sample 21 of the clean-clone run of commit 05ec124,
* an error that voids the run. KLU gave the same figures to seven digits on
* that sample without the overflow. Source stepping in place of gmin stepping
* gave ISYN 1.2 % lower, and with 50 steps other states of the bias network.
.option klu

.control

* ------------------------------------------------------------------------------
* Levels
* ------------------------------------------------------------------------------

* VB sits 190 mV under the nominal firing point of 0.932 V at tt, as at B
let vdd_v       = 3.3
let half        = vdd_v / 2
let vb_b        = 0.74
let logic_low   = 0.1 * vdd_v
let logic_high  = 0.9 * vdd_v
let most_na     = 1000

let sweep_low   = 0.84
let sweep_high  = 1.04
let coarse_step = 4m
let fine_step   = 0.1m
let fine_margin = 0.2m

* ------------------------------------------------------------------------------
* Operating points
* ------------------------------------------------------------------------------

* Membrane levels are VB, VB + 100 mV, VB - 400 mV and VB + 290 mV. The VB
* pin is taken to 0 V in the two stack states so that MLA carries the whole
* leak tail. With VB at B, MLB still returned 8 % of IDOWN to MEM at 0.84 V,
* and 2 % just under the firing point.

* State         syn off  syn on  stack  leak stack  leak  reset
compose level   values   0.74    0.74   0.84        0.34  0.34  1.03
compose drive   values   0       3.3    0           0     0     0
compose pin     values   0.74    0.74   0           0     0.74  0.74
compose firing  values   0       0      0           0     0     1

let count    = length(level)
let current1 = level * 0
let current2 = level * 0
let valid    = level * 0
let pb_v     = 0
let nb_v     = 0

let k = 0
while k lt count
  let now = level[k]
  alter vforce dc = $&now
  let now = drive[k]
  alter vin dc = $&now
  let now = pin[k]
  alter vvb dc = $&now
  let expect = firing[k]

  set before = $curplot
  op
  strcmp same "$before" "$curplot"
  if $same ne 0
    let in1 = i(vmem1) * 1e9
    let in2 = i(vmem2) * 1e9
    let low  = (v(xn1.pulse) lt logic_low) and (v(xn2.pulse) lt logic_low)
    let high = (v(xn1.pulse) gt logic_high) and (v(xn2.pulse) gt logic_high)
    let state = ((expect eq 0) and low) or ((expect eq 1) and high)
    let sane  = (abs(in1) lt most_na) and (abs(in2) lt most_na)
    let sane  = sane and (v(pb) gt 0) and (v(pb) lt vdd_v)
    let good  = state and sane
    let rail_p = v(pb)
    let rail_n = v(nb)
    set this = $curplot
    setplot const
    let current1[k] = {$this}.in1
    let current2[k] = {$this}.in2
    let valid[k]    = {$this}.good
    if k eq 1
      let pb_v = {$this}.rail_p
      let nb_v = {$this}.rail_n
    end
    destroy $this
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Timing currents
* ------------------------------------------------------------------------------

* The ammeters read the current that each neuron drives into MEM:
* ISYN - IDOWN - leak below firing, -(IRST + IDOWN) above it
if valid[1]
  print pb_v nb_v
end

let isyn1_na  = current1[1] - current1[0]
let isyn2_na  = current2[1] - current2[0]
let idown1_na = -current1[2]
let idown2_na = -current2[2]
let ileak1_na = current1[4] - current1[3]
let ileak2_na = current2[4] - current2[3]
let irst1_na  = -current1[5] - idown1_na
let irst2_na  = -current2[5] - idown2_na

let isyn_ok  = valid[0] and valid[1] and (isyn1_na gt 0) and (isyn2_na gt 0)
let idown_ok = valid[2] and (idown1_na gt 0) and (idown2_na gt 0)
let ileak_ok = valid[3] and valid[4] and (ileak1_na gt 0) and (ileak2_na gt 0)
let irst_ok  = idown_ok and valid[5] and (irst1_na gt 0) and (irst2_na gt 0)

if isyn_ok
  let isyn_match_pct = 100 * (isyn1_na - isyn2_na) / ((isyn1_na + isyn2_na) / 2) / sqrt(2)
  print isyn1_na isyn2_na isyn_match_pct
end
if idown_ok
  let idown_match_pct = 100 * (idown1_na - idown2_na) / ((idown1_na + idown2_na) / 2) / sqrt(2)
  print idown1_na idown2_na idown_match_pct
end
if ileak_ok
  let ileak_match_pct = 100 * (ileak1_na - ileak2_na) / ((ileak1_na + ileak2_na) / 2) / sqrt(2)
  print ileak1_na ileak2_na ileak_match_pct
end
if irst_ok
  let irst_match_pct = 100 * (irst1_na - irst2_na) / ((irst1_na + irst2_na) / 2) / sqrt(2)
  print irst1_na irst2_na irst_match_pct
end

* ------------------------------------------------------------------------------
* Firing points
* ------------------------------------------------------------------------------

alter vin dc = 0
alter vvb dc = $&vb_b

compose fire    values 0 0
compose fire_ok values 0 0

* The firing point is where PULSE rises through VDD/2. SPK crosses VDD/2
* near 0.83 V at tt, on the clamp of MD2A and MD2B, 100 mV before the
* second stage switches.

* Each level of the sweeps is an operating point of its own. The dc command
* failed to converge from the previous point on the bias network's loop,
* fell back to gmin stepping at every point, and in 7 of 30 samples
* overflowed in the xhigh_po body model, an error that voids the run.

* Coarse levels of both membranes
let coarse_mem   = sweep_low + coarse_step * vector(floor((sweep_high - sweep_low) / coarse_step + 0.5) + 1)
let points       = length(coarse_mem)
let coarse_pulse1 = coarse_mem * 0
let coarse_pulse2 = coarse_mem * 0
let swept        = 1

let k = 0
while k lt points
  let now = coarse_mem[k]
  alter vforce dc = $&now
  set before = $curplot
  op
  strcmp same "$before" "$curplot"
  if $same ne 0
    let level1 = v(xn1.pulse)
    let level2 = v(xn2.pulse)
    set this = $curplot
    setplot const
    let coarse_pulse1[k] = {$this}.level1
    let coarse_pulse2[k] = {$this}.level2
    destroy $this
  else
    let swept = 0
  end
  let k = k + 1
end

* Fine levels over each neuron's bracket
foreach n 1 2
  let pulse  = coarse_pulse{$n}
  let rises  = floor(mean((pulse[0,points-2] lt half) and (pulse[1,points-1] ge half)) * (points - 1) + 0.5)
  let falls  = floor(mean((pulse[0,points-2] ge half) and (pulse[1,points-1] lt half)) * (points - 1) + 0.5)
  let below  = floor(mean(pulse lt half) * points + 0.5)
  if swept and (rises eq 1) and (falls eq 0) and (below ge 1)
    let fine_low   = coarse_mem[below - 1] - fine_margin
    let fine_count = floor((coarse_step + 2 * fine_margin) / fine_step + 0.5) + 1
    let fine_mem   = fine_low + fine_step * vector(fine_count)
    let fine_pulse = fine_mem * 0
    let fine_swept = 1

    let k = 0
    while k lt fine_count
      let now = fine_mem[k]
      alter vforce dc = $&now
      set before = $curplot
      op
      strcmp same "$before" "$curplot"
      if $same ne 0
        let level = v(xn{$n}.pulse)
        set this = $curplot
        setplot const
        let fine_pulse[k] = {$this}.level
        destroy $this
      else
        let fine_swept = 0
      end
      let k = k + 1
    end

    let rises = floor(mean((fine_pulse[0,fine_count-2] lt half) and (fine_pulse[1,fine_count-1] ge half)) * (fine_count - 1) + 0.5)
    let falls = floor(mean((fine_pulse[0,fine_count-2] ge half) and (fine_pulse[1,fine_count-1] lt half)) * (fine_count - 1) + 0.5)
    let j     = floor(mean(fine_pulse lt half) * fine_count + 0.5)
    if fine_swept and (rises eq 1) and (falls eq 0) and (j ge 1)
      let lower = fine_pulse[j - 1]
      let upper = fine_pulse[j]
      let fire[$n - 1]    = fine_mem[j - 1] + (half - lower) * (fine_mem[j] - fine_mem[j - 1]) / (upper - lower)
      let fire_ok[$n - 1] = 1
    end
  end
end

setplot const
if fire_ok[0]
  let fire1_v = fire[0]
  print fire1_v
end
if fire_ok[1]
  let fire2_v = fire[1]
  print fire2_v
end
if fire_ok[0] and fire_ok[1]
  let fire_match_mv = 1000 * (fire1_v - fire2_v) / sqrt(2)
  print fire_match_mv
end
.endc

.end
