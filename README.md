# amaxon

## 1 Design

amaxon is a Python library that draws Magic layouts of analog primitives on
the sky130A PDK and builds nanowatt neuromorphic blocks from them. Device sizes
are taken from the xschem netlist of each cell, and the Python recipes hold
placement and wiring only.

The first block is `pulse_ring`, a ring of six leaky neurons joined by
charge-packet synapses, in which exactly one spike circulates. It is meant as a
low-rate wake-up or six-phase pattern generator. Its cells are listed in the
table below.

| Cell         | Contents                                          |
|--------------|---------------------------------------------------|
| `neuron`     | synapse, membrane, leak, two amplifier stages, feedback, reset and output buffers |
| `ring_bias`  | bias mirrors, stage replica, dc-level sensing and integrator, seed offset |
| `pulse_ring` | six `neuron`, one `ring_bias`, guard ring and pins |

The ring's figures hold with 100 fF on each OUT pin. OUT6 shares its
current-limited buffer with the line that drives the bias divider, so its high
level is the lowest of the six and, with a lighter load, its rising edge can
fall back across VDD/2 in some mismatch samples; a logic input on OUT6 should
have hysteresis.

Every device is a 3.3 V part of sky130A. The specification of the ring, with
its corners and limits, is `signoff/pulse_ring.limits.toml`.

## 2 Tools

The tools below must be installed. The PDK is found through `$PDK_ROOT`.

| Tool       | Use                                               |
|------------|---------------------------------------------------|
| `signoff`  | the machine's sign-off command, which judges the built views |
| xschem     | schematics and netlists                           |
| Magic      | layout, in batch                                  |
| ngspice    | simulation of the benches                         |
| Python     | 3.11 or later, with numpy and pytest              |
| GNU make   | the build                                         |

## 3 Use

Two commands are needed on a fresh machine. Each installs the Python packages
that it uses.

| Command     | Action                                             |
|-------------|----------------------------------------------------|
| `make`      | builds every view from source (xschem netlists, then layouts) and runs `signoff run` on each configuration |
| `make test` | builds the netlists, layouts and extracted netlists that the hand-calculation tests read, then runs the tests |

The steps of `make` can also be run on their own as `make netlists`,
`make layout`, `make extract` and `make signoff`. Generated files are written to `build/`,
which is never committed, and `make clean` removes it.
`make layout` prints how many devices of each kit model every drawn cell will
extract to, and `make extract` prints the same count from each extracted
netlist.

## 4 Sign-off

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every check that failed is listed in `signoff/pending`, which holds
the open items of the project with a reason for each. The report of a run is
written to `build/signoff/pulse_ring/report.json`.

The startup testbench ends a run two rotations after the first ten rotations
that are in single-pulse mode and over which VINT moved by at most 2 mV a
rotation, or else at 42 rotations, and prints the rotations and time points
that it ran. `signoff run` runs it at the three corners and for the 30
mismatch samples at tt. It also prints the largest and the least stage gap of
the single-pulse window over its median, and the time that VREP takes to
settle after the supply ramp.

The loop testbench breaks the replica loop at the gate of its follower on
the extracted `ring_bias` and sweeps it in `.ac`, and it measures the
dc-level loop in two parts, the bias network from SENSE to VB in `.ac` and
the ring's change of the mean of SENSE with VB in two transient runs of six
extracted neurons. It prints the crossover and phase margin of the replica
loop and the gain and gain margin of the dc-level loop at each corner.

Two studies run copies of the startup deck through `signoff sim`, outside CI.
`python3 benches/startup/study.py convergence` runs each candidate solver
setting and the same setting with reltol and the largest step divided by
four, at every corner, and compares the settle count, period, stage gaps,
spike widths and supply current. `python3 benches/startup/study.py early
--corner ss_cold` compares a run that ended early with the same run taken to
42 rotations, in which the line `let early  = 1` reads `let early  = 0`.
Their runs are written to `build/study/`.

## 5 Repository

The repository is laid out as shown below.

| Path       | Contents                                                  |
|------------|-----------------------------------------------------------|
| `amaxon/`  | the Python package (Magic writer, netlist reader, kit data, layout helpers, cell recipes, measurements) |
| `xschem/`  | schematics and symbols, with the `xschemrc`               |
| `benches/` | ngspice decks and their scripts                           |
| `signoff/` | sign-off configuration, locked limits files and `pending` |
| `tests/`   | pytest, with own inputs in `cases/`, taken files in `fixtures/` and fault patches in `faults/` |
| `doc/`     | datasheet and design review                               |
