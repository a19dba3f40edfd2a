# ==============================================================================
# test_repo.py    Pending list and sign-off configuration
# ==============================================================================

import re
import tomllib

import pytest

KEY = re.compile(r"[\w*-]+(:[\w*.-]+)+")


def read_pending(path):
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue

        fields = text.split(maxsplit=1)
        if len(fields) < 2 or not KEY.fullmatch(fields[0]):
            raise ValueError(f"{path.name}:{number}: no key and reason in {text!r}")
        if fields[0] in rows:
            raise ValueError(f"{path.name}:{number}: {fields[0]} listed twice")

        rows[fields[0]] = fields[1]
    return rows


# ------------------------------------------------------------------------------
# Pending list
# ------------------------------------------------------------------------------

def test_pending_rows_have_key_and_reason(root):
    rows = read_pending(root / "signoff" / "pending")
    assert rows
    assert all(reason.strip() for reason in rows.values())


@pytest.mark.parametrize("text", [
    "pulse_ring:spec:area\n",
    "pulse_ring  the key has no check\n",
    "pulse_ring:spec:area  first\npulse_ring:spec:area  second\n",
])
def test_garbled_pending_raises(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_pending(path)


def test_missing_pending_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_pending(tmp_path / "pending")


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def test_configuration_includes_locked_limits(root):
    limits = "signoff/pulse_ring.limits.toml"
    with open(root / "signoff" / "pulse_ring.toml", "rb") as file:
        config = tomllib.load(file)

    included = config["include"]
    if isinstance(included, str):
        included = [included]
    assert limits in included
    assert (root / limits).is_file()
