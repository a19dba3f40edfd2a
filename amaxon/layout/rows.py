# ==============================================================================
# rows.py    Mirror and common-centroid rows for a recipe
# ==============================================================================

from amaxon.layout import LayoutError


def mirror(left, devices, right):
    """A fixed row of a mirror's devices between its two dummies."""
    devices = tuple(devices)
    if not devices or isinstance(left, tuple) or isinstance(right, tuple):
        raise LayoutError("a mirror needs its devices between two dummies")
    names = (left, *devices, right)
    if len(set(names)) != len(names):
        raise LayoutError(f"a mirror names a device twice: {names}")
    return names


def pair_common_centroid(first, second):
    """A fixed row A B B A, from the two devices of each side of a pair."""
    for half in (first, second):
        if isinstance(half, str) or len(half) != 2:
            raise LayoutError(f"a side of the pair needs two devices, not "
                              f"{half!r}")
    names = (first[0], second[0], second[1], first[1])
    if len(set(names)) != 4:
        raise LayoutError(f"a pair names a device twice: {names}")
    return names


def shorted(device):
    return len(set(device.nets.values())) == 1


def check_fixed(subckt, names):
    """Refuse a fixed row whose dummies stand anywhere but at its ends,
    or whose A B B A sides differ in nets or size."""
    devices = [subckt.device(name) for name in names]
    inner = devices[1:-1]
    for device in inner:
        if shorted(device):
            raise LayoutError(f"dummy {device.name} stands inside its row")

    if len(devices) == 4 and not any(map(shorted, devices)) \
            and all(device.count == 1 for device in devices):
        a_first, b_first, b_second, a_second = devices
        for one, other in ((a_first, a_second), (b_first, b_second)):
            if one.nets != other.nets or one.model != other.model \
                    or one.length != other.length \
                    or one.width != other.width:
                raise LayoutError(f"{one.name} and {other.name} are not "
                                  "the halves of one side")
