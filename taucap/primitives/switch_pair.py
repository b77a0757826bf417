"""Two matched hv devices of one kind, interdigitated on one active strip."""
from taucap.primitives.mos import mos_row

DUMMY_GATE = "DG"


def orient(pattern, devices):
    """Column nets for a finger pattern such as 'ABBA' or 'ABA', each finger turned
    so that it shares its left column with the finger before it.

    devices maps a letter to its (source, drain) nets. Raises ValueError when no
    turning of the fingers lets every neighbour share a column."""
    if not pattern or set(pattern) - set(devices):
        raise ValueError(f"pattern {pattern!r} must be made of {sorted(devices)}")

    def search(index, columns):
        if index == len(pattern):
            return columns
        source, drain = devices[pattern[index]]
        for left, right in ((source, drain), (drain, source)):
            if columns and columns[-1] != left:
                continue
            found = search(index + 1, (columns or [left]) + [right])
            if found:
                return found
        return None

    columns = search(0, [])
    if columns is None:
        raise ValueError(f"the fingers of {pattern!r} cannot share their diffusion with nets {devices}")
    return columns


def switch_pair(layout, kind, w, l, pattern, devices, gates, name, dummy_gate=DUMMY_GATE):
    """Devices A and B as the fingers of pattern, with one end dummy on each side.

    devices maps 'A' and 'B' to (source, drain) nets and gates maps them to gate
    nets. Each end dummy repeats its neighbour's outer net on both sides, so it
    is a shorted device, and its gate is the terminal dummy_gate, which the caller
    ties off (to VSS for an nmos). Every net is a Metal2 terminal of the cell."""
    if set(devices) != {"A", "B"} or set(gates) != {"A", "B"}:
        raise ValueError("switch_pair takes the devices A and B")
    columns = orient(pattern, devices)
    columns = [columns[0]] + columns + [columns[-1]]
    fingers = [dummy_gate] + [gates[letter] for letter in pattern] + [dummy_gate]
    return mos_row(layout, kind, w, l, columns, fingers, name, outermost=dummy_gate)
