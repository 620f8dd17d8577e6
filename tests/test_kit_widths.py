"""Every res_high_po in the IP is drawn at one of the kit's widths (design review, R20):
the kit's high-resistance poly comes in these widths only."""

import re
from pathlib import Path

import pytest

KIT_WIDTHS_UM = {0.35, 0.69, 1.41, 2.85, 5.73}
ROOT = Path(__file__).resolve().parent.parent
DEVICE = re.compile(r"^x\S+(?:\s+\S+)+?\s+sky130_fd_pr__res_high_po\b(?P<rest>.*)$", re.IGNORECASE)
WIDTH = re.compile(r"\bw\s*=\s*(?P<w>[0-9.eE+-]+)")


def widths(text):
    """(line number, width) of each res_high_po instance in a SPICE text; a
    res_high_po line without a width raises."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        code = line.split("$", 1)[0]
        match = DEVICE.match(code.strip())
        if not match:
            continue
        width = WIDTH.search(match.group("rest"))
        if not width:
            raise ValueError(f"line {number}: res_high_po without a width")
        found.append((number, float(width.group("w"))))
    return found


def off_kit(text):
    return [(number, w) for number, w in widths(text) if not any(abs(w - k) < 1e-9 for k in KIT_WIDTHS_UM)]


@pytest.mark.parametrize("path", sorted((ROOT / "ip").glob("*.spice")), ids=lambda p: p.name)
def test_every_res_high_po_at_a_kit_width(path):
    assert off_kit(path.read_text()) == []


def test_the_ip_has_res_high_po_to_check():
    total = sum(len(widths(path.read_text())) for path in (ROOT / "ip").glob("*.spice"))
    assert total > 100


def test_a_width_off_the_kit_is_found():
    text = ("xa a b vss sky130_fd_pr__res_high_po w=0.69 l=10\n"
            "xb b c vss sky130_fd_pr__res_high_po w=1 l=10 $ w=0.69 in a comment does not count\n"
            "xc c d vss sky130_fd_pr__res_high_po w=0.5 l=3\n")
    assert off_kit(text) == [(2, 1.0), (3, 0.5)]


def test_a_comment_line_is_not_a_device():
    assert widths("* xa a b vss sky130_fd_pr__res_high_po w=1 l=10\n") == []


def test_a_res_high_po_without_width_fails():
    with pytest.raises(ValueError):
        widths("xa a b vss sky130_fd_pr__res_high_po l=10\n")
