*ng_script
* ==============================================================================
* until_settled.spice    Ring transient that ends once its window settles
* ==============================================================================

* ngspice runs a file that starts with *ng_script as a plain script. Without
* that line, source would load it as an empty circuit in place of the ring.

.control

* ------------------------------------------------------------------------------
* Settings of the calling deck
* ------------------------------------------------------------------------------

* A copy keeps its impossible value when the deck lacks the vector, so that
* the check below fails.
let ring_level  = -1
let ring_step   = -1
let ring_cap    = -1
let ring_most   = -1
let ring_window = -1
let ring_early  = -1
let ring_level  = level
let ring_step   = step
let ring_cap    = cap
let ring_most   = most
let ring_window = window
let ring_early  = early

let valid = (length(ring_level) eq 1) and (length(ring_step) eq 1)
let valid = valid and (length(ring_cap) eq 1) and (length(ring_most) eq 1)
let valid = valid and (length(ring_window) eq 1) and (length(ring_early) eq 1)
if valid eq 0
  echo "Error: until_settled.spice: level, step, cap, most, window and early must each be one number"
  quit 1
end
let valid = (ring_level gt 0) and (ring_step gt 0) and (ring_cap gt ring_step)
let valid = valid and (ring_window ge 1) and (ring_window eq floor(ring_window))
let valid = valid and (ring_most gt ring_window) and (ring_most eq floor(ring_most))
let valid = valid and ((ring_early eq 0) or (ring_early eq 1))
if valid eq 0
  echo "Error: until_settled.spice: level, step and cap must be positive with cap above step, window and most whole with most above window, early 0 or 1"
  quit 1
end

* Limits of the window and of VINT
let gap_low       = 0.5
let gap_high      = 1.5
let period_spread = 0.1
let end_reach     = 1.5
let vint_drift    = 2e-3
let after         = 2

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------

* The supply and IBIAS start from zero, so every node of the ring starts at
* 0 V and the run starts from that state (uic) in place of an operating
* point. The operating point at zero supply fell back to gmin stepping, whose
* Newton steps overflowed the xhigh_po body model (2.9e210 V squared) at
* ss_cold in the clean-clone run of commit 05ec124; ngspice printed an error
* and the run was void.
* A stop at the first time point would make resume start a new transient in
* a plot of its own, so the first stop waits for one step.
stop after 2
tran $&ring_step $&ring_cap uic

* Nodes read at every SENSE edge
foreach node out1 out2 out3 out4 out5 out6 xdut.sense xdut.vint
  let present = 0
  let present = length(v($node))
  if present eq 0
    echo "Error: until_settled.spice: the deck has no node $node"
    quit 1
  end
end

* Records
let window_edges = 6 * ring_window + 1
let edge_time    = vector(36 * ring_most)
let edge_cell    = vector(36 * ring_most)
let edge_count   = 0
let batch_time   = vector(36)
let batch_cell   = vector(36)
let vint_at      = vector(ring_most)
let scan_from    = 0
let rotations    = 0
let settled      = 0
let finish       = ring_most

delete all
stop when v(xdut.sense) > $&ring_level
resume

while 1
  let newest = length(time) - 1
  if time[newest] ge (ring_cap - 1e-3 * ring_step)
    break
  end
  if v(xdut.sense)[newest] le ring_level
    delete all
    stop when v(xdut.sense) > $&ring_level
    resume
    continue
  end
  let rotations = rotations + 1

  * Rising output edges since the last SENSE edge
  let batch_count = 0
  let burst       = 0
  foreach neuron 1 2 3 4 5 6
    let wave  = v(out$neuron)[scan_from, newest]
    let span  = length(wave)
    let above = wave ge ring_level
    let marks = ((above[1, span - 1] - above[0, span - 2]) gt 0.5) * (span - vector(span - 1))
    let found = 0
    while vecmax(marks) gt 0
      let found = found + 1
      if found gt 6
        let burst = 1
        break
      end
      let point = span - vecmax(marks)
      let marks[point] = 0
      let point = scan_from + point
      let fraction = (ring_level - v(out$neuron)[point]) / (v(out$neuron)[point + 1] - v(out$neuron)[point])
      let batch_time[batch_count] = time[point] + fraction * (time[point + 1] - time[point])
      let batch_cell[batch_count] = $neuron
      let batch_count = batch_count + 1
    end
  end
  let scan_from = newest

  * A neuron that fires more than six times between two SENSE edges breaks
  * every window that holds them, so the record starts again after the burst.
  if burst gt 0
    let edge_count = 0
  else
    * sortorder of a single value gives a scalar, which cannot be indexed
    if batch_count eq 1
      let edge_time[edge_count] = batch_time[0]
      let edge_cell[edge_count] = batch_cell[0]
      let edge_count = edge_count + 1
    end
    if batch_count gt 1
      let batch_order = sortorder(batch_time[0, batch_count - 1])
      let index = 0
      while index lt batch_count
        let edge_time[edge_count] = batch_time[batch_order[index]]
        let edge_cell[edge_count] = batch_cell[batch_order[index]]
        let edge_count = edge_count + 1
        let index = index + 1
      end
    end
  end

  * VINT at the SENSE crossing
  let before   = newest - 1
  let fraction = (ring_level - v(xdut.sense)[before]) / (v(xdut.sense)[newest] - v(xdut.sense)[before])
  let vint_at[rotations - 1] = v(xdut.vint)[before] + fraction * (v(xdut.vint)[newest] - v(xdut.vint)[before])

  * Order, stage gaps and periods of the last window, and a still VINT
  if (settled eq 0) and (rotations gt ring_window) and (edge_count ge window_edges)
    let times  = edge_time[edge_count - window_edges, edge_count - 1]
    let cells  = edge_cell[edge_count - window_edges, edge_count - 1]
    let follow = cells[0, window_edges - 2] + 1 - 6 * (cells[0, window_edges - 2] gt 5.5)
    let ordered = vecmax(abs(cells[1, window_edges - 1] - follow)) lt 0.5

    let gaps      = times[1, window_edges - 1] - times[0, window_edges - 2]
    let count     = window_edges - 1
    let order     = sortorder(gaps)
    let delay     = (gaps[order[floor((count - 1) / 2)]] + gaps[order[floor(count / 2)]]) / 2
    let even_gaps = (delay gt 0) and (vecmin(gaps) ge (gap_low * delay)) and (vecmax(gaps) le (gap_high * delay))

    let periods      = times[6, window_edges - 1] - times[0, window_edges - 7]
    let count        = window_edges - 6
    let order        = sortorder(periods)
    let period       = (periods[order[floor((count - 1) / 2)]] + periods[order[floor(count / 2)]]) / 2
    let even_periods = vecmax(abs(periods - period)) le (period_spread * period)
    let recent       = (time[newest] - times[window_edges - 1]) le (end_reach * period)

    let moves = vint_at[rotations - ring_window, rotations - 1] - vint_at[rotations - ring_window - 1, rotations - 2]
    let still = vecmax(abs(moves)) le vint_drift

    if ordered and even_gaps and even_periods and recent and still
      let settled = rotations
      if ring_early gt 0
        let finish = rotations + after
      end
    end
  end

  if (rotations ge finish) or (rotations ge ring_most)
    break
  end
  delete all
  stop when v(xdut.sense) < $&ring_level
  resume
end
delete all

.endc
