# ==============================================================================
# test_kit.py    Tests of the kit's models, bins and location
# ==============================================================================

import pytest

from amaxon import kit
from amaxon.kit import KitError

NFET   = kit.MODELS["sky130_fd_pr__nfet_g5v0d10v5"]
NATIVE = kit.MODELS["sky130_fd_pr__nfet_03v3_nvt"]
XHIGH  = kit.MODELS["sky130_fd_pr__res_xhigh_po"]
MIM    = kit.MODELS["sky130_fd_pr__cap_mim_m3_1"]


# ------------------------------------------------------------------------------
# Models and bins
# ------------------------------------------------------------------------------

def test_exactly_six_models():
    assert sorted(kit.MODELS) == [
        "sky130_fd_pr__cap_mim_m3_1",
        "sky130_fd_pr__nfet_03v3_nvt",
        "sky130_fd_pr__nfet_g5v0d10v5",
        "sky130_fd_pr__pfet_g5v0d10v5",
        "sky130_fd_pr__res_xhigh_po",
        "sky130_fd_pr__res_xhigh_po_0p35",
    ]


def test_unknown_model():
    with pytest.raises(KitError, match="not one of the kit's models"):
        kit.model("sky130_fd_pr__nfet_01v8")


@pytest.mark.parametrize("model, length, width", [
    (NFET,   0.5,  0.42),
    (NFET,   20.0, 1000.0),
    (NATIVE, 0.9,  100.0),
    (XHIGH,  0.5,  0.35),
    (XHIGH,  100,  5.73),
    (MIM,    2.0,  30.0),
])
def test_sizes_on_the_edges_pass(model, length, width):
    kit.check_size(model, length, width)


@pytest.mark.parametrize("model, length, width, message", [
    (NFET,   0.495, 0.42,    "L = 0.495 um is outside"),
    (NFET,   20.01, 0.42,    "L = 20.01 um is outside"),
    (NFET,   0.5,   0.415,   "W = 0.415 um is outside"),
    (NFET,   0.5,   1000.01, "W = 1000.01 um is outside"),
    (NATIVE, 0.905, 0.42,    "L = 0.905 um is outside"),
    (NATIVE, 0.9,   100.01,  "W = 100.01 um is outside"),
    (XHIGH,  0.495, 0.35,    "L = 0.495 um is outside"),
    (XHIGH,  1.0,   0.36,    "W = 0.36 um is not one of the fixed widths"),
    (MIM,    1.995, 10.0,    "L = 1.995 um is outside"),
    (MIM,    10.0,  30.01,   "W = 30.01 um is outside"),
])
def test_sizes_just_past_the_edges_fail(model, length, width, message):
    with pytest.raises(KitError, match=message):
        kit.check_size(model, length, width)


# ------------------------------------------------------------------------------
# PDK location
# ------------------------------------------------------------------------------

def test_kit_is_installed():
    assert (kit.kit_path() / "libs.tech").is_dir()
    assert kit.magic_rcfile().name == "sky130A.magicrc"


def test_kit_name_that_is_not_installed():
    with pytest.raises(KitError, match="kit nokit is not installed"):
        kit.kit_path("nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.kit_path()


def test_pdk_root_that_is_no_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    with pytest.raises(KitError, match="is not a folder"):
        kit.pdk_root()
