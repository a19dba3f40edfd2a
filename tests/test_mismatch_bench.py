# ==============================================================================
# test_mismatch_bench.py    Figures and nominal run of the mismatch deck
# ==============================================================================

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from amaxon.kit import KitError, kit_path

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "mismatch"
DECK     = ROOT / "benches" / "mismatch" / "mismatch.spice"
CONFIG   = ROOT / "signoff" / "pulse_ring.toml"
NETLISTS = [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in ("ring_bias", "neuron")]

CURRENTS = ("isyn", "irst", "ileak", "idown")
FIGURES  = ([f"{name}{index}_na" for name in CURRENTS for index in (1, 2)]
            + [f"{name}_match_pct" for name in CURRENTS]
            + ["fire1_v", "fire2_v", "fire_match_mv", "pb_v", "nb_v"])

VB_B        = 0.74    # V, the deck's VB
SYNAPSE_L   = 4       # um, each unit of the strings MSYNA to MSYND
SYNAPSE_W   = 0.42    # um
STRINGS     = 4       # strings in parallel
UNITS       = 4       # units in series in each string
HAND_SPREAD = 0.05    # relative, op of the strings against the deck's ISYN

NAME = re.compile(r"[a-z_]\w*")


def printed_figures(text):
    """Names that the .control block of a deck prints, each assigned by a let."""
    lines = [line.split(";")[0].strip() for line in text.lower().splitlines()]
    if ".control" not in lines:
        raise ValueError("no .control block")
    start = lines.index(".control")
    if ".endc" not in lines[start:]:
        raise ValueError(".control block without .endc")
    block = lines[start + 1:lines.index(".endc", start)]

    assigned, printed = set(), set()
    for line in block:
        words = line.split()
        if len(words) >= 3 and words[0] == "let" and NAME.fullmatch(words[1]) and words[2] == "=":
            assigned.add(words[1])
        elif words and words[0] == "print":
            for word in words[1:]:
                if not NAME.fullmatch(word):
                    raise ValueError(f"print of an expression in {line!r}")
                printed.add(word)

    missing = printed - assigned
    if missing:
        raise ValueError(f"printed but never assigned: {sorted(missing)}")
    return printed


def read_figures(text):
    """name = number lines of an ngspice log."""
    pattern = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
    return {name: float(value) for name, value in pattern.findall(text)}


# ------------------------------------------------------------------------------
# Deck text and rows
# ------------------------------------------------------------------------------

def test_printed_figures_of_hand_deck():
    assert printed_figures((CASES / "hand.spice").read_text()) == {"gain_db", "offset_mv"}


@pytest.mark.parametrize("case", ["unassigned.spice", "no_control.spice", "unclosed.spice"])
def test_printed_figures_of_garbled_deck_fail(case):
    with pytest.raises(ValueError):
        printed_figures((CASES / case).read_text())


def test_deck_prints_every_figure():
    printed = printed_figures(DECK.read_text())
    assert set(FIGURES) <= printed


def test_rows_name_printed_figures():
    with open(CONFIG, "rb") as file:
        config = tomllib.load(file)
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert benches["mismatch"]["deck"] == "benches/mismatch/mismatch.spice"

    rows = [row for row in config["spec"] if row["figure"].startswith("mismatch.")]
    assert {row["name"] for row in rows} == {
        "neuron_isyn_sigma", "neuron_irst_sigma", "neuron_ileak_sigma"}
    printed = printed_figures(DECK.read_text())
    for row in rows:
        assert row["figure"].split(".", 1)[1] in printed
        assert (row["statistic"], row["samples"], row["max"], row["unit"]) == ("sigma", 30, 5, "%")


# ------------------------------------------------------------------------------
# Nominal run of the schematic at tt
# ------------------------------------------------------------------------------

def simulate(work, name, text):
    deck = work / f"{name}.spice"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work,
                            capture_output=True, text=True, timeout=1200)
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        return None
    return read_figures(result.stdout)


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    """(figures of the deck, work folder, models), or the reason they are missing."""
    if shutil.which("ngspice") is None:
        return "ngspice is not on the PATH"
    try:
        models = kit_path() / "libs.tech" / "combined" / "sky130.lib.spice"
    except KitError as error:
        return str(error)
    for path in [models, *NETLISTS]:
        if not path.is_file():
            return f"{path} is missing, run make netlists"

    work = tmp_path_factory.mktemp("mismatch")
    (work / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    title, body = DECK.read_text().split("\n", 1)
    includes = "".join(f".include {path}\n" for path in NETLISTS)
    text = f"{title}\n.lib {models} tt\n.temp 27\n{includes}{body}"
    figures = simulate(work, "mismatch", text)
    if figures is None:
        return f"ngspice failed on the mismatch deck (log in {work})"
    return figures, work, models


def figures_of(nominal):
    if isinstance(nominal, str):
        pytest.fail(nominal, pytrace=False)
    return nominal[0]


def test_nominal_prints_every_figure(nominal):
    figures = figures_of(nominal)
    assert set(FIGURES) <= set(figures)


def test_nominal_neurons_match(nominal):
    figures = figures_of(nominal)
    for name in [f"{current}_match_pct" for current in CURRENTS]:
        assert abs(figures[name]) < 1e-3, name
    assert abs(figures["fire_match_mv"]) < 1e-3


def test_nominal_vb_under_firing_point(nominal):
    figures = figures_of(nominal)
    assert 0.17 < figures["fire1_v"] - VB_B < 0.21


def test_nominal_synapse_against_its_strings(nominal):
    figures = figures_of(nominal)
    _, work, models = nominal
    sources = ""
    for string in range(STRINGS):
        nodes = ["vdd"] + [f"n{string}{unit}" for unit in range(1, UNITS)] + ["s1"]
        for unit in range(UNITS):
            sources += (f"xmsyn{string}{unit} {nodes[unit + 1]} pb {nodes[unit]} vdd "
                        f"sky130_fd_pr__pfet_g5v0d10v5 L={SYNAPSE_L} W={SYNAPSE_W} nf=1 m=1\n")
    hand = simulate(work, "synapse", f"""* synapse strings at the deck's PB
.lib {models} tt
.temp 27
vdd vdd 0 3.3
vpb pb  0 {figures['pb_v']}
vs1 s1  0 {VB_B}
{sources}.control
op
let source_na = i(vs1) * 1e9
print source_na
.endc
.end
""")
    assert hand is not None and "source_na" in hand, f"op of the strings failed (log in {work})"
    assert hand["source_na"] == pytest.approx(figures["isyn1_na"], rel=HAND_SPREAD)
