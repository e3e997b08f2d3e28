import re
from collections import Counter

import pytest

from conftest import ROOT

EXTRACTED = ROOT / "build" / "signoff" / "central" / "netlists"
SCHEMATIC = ROOT / "cells"
RPPD = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+rppd\b(.*)$", re.I | re.M)


class NetlistError(Exception):
    pass


def resistors(text):
    """Bulk, w and l (um) of every rppd instance."""
    found = Counter()
    for _, _, bulk, params in RPPD.findall(text):
        sizes = {key: value.lower() for key, value in re.findall(r"(\w+)=(\S+)", params)}
        try:
            if not (sizes["w"].endswith("u") and sizes["l"].endswith("u")):
                raise ValueError
            w, l = (float(sizes[key][:-1]) for key in ("w", "l"))
        except (KeyError, ValueError):
            raise NetlistError(f"an rppd without a readable w and l in um: {params.strip()!r}") from None
        found[(bulk.upper(), round(w, 3), round(l, 3))] += 1
    return found


# signoff's lvs does not compare rppd's bulk terminal, so the schematic that the delay
# study simulates is held to the extracted netlist here.
def test_pshrink_resistors_match_the_extraction():
    name = "oc_pshrink_1"
    extracted = EXTRACTED / f"{name}.spice"
    if not extracted.is_file():
        pytest.fail(f"{extracted.relative_to(ROOT)} is missing: run signoff first")
    drawn = resistors(extracted.read_text())
    assert drawn and drawn == resistors((SCHEMATIC / name / f"{name}.cdl").read_text())


# READER CASES

def test_reader_counts_bulk_and_sizes():
    text = ("XR1 a b VDD rppd w=0.5u l=1.8u m=1\n"
            "X6 net_1 a_b vdd rppd l=1.8u w=0.5u\n"
            "XR3 c d VSS rppd w=0.5u l=2.08u\n")
    assert resistors(text) == Counter({("VDD", 0.5, 1.8): 2, ("VSS", 0.5, 2.08): 1})


@pytest.mark.parametrize("changed", ["XR1 a b VSS rppd w=0.5u l=1.8u", "XR1 a b VDD rppd w=0.5u l=1.805u"],
                         ids=["bulk", "length"])
def test_reader_sees_a_changed_resistor(changed):
    assert resistors("XR1 a b VDD rppd w=0.5u l=1.8u") != resistors(changed)


@pytest.mark.parametrize("line", ["XR1 a b VDD rppd w=0.5u", "XR1 a b VDD rppd w=0.5u l=1.8.0u",
                                  "XR1 a b VDD rppd w=0.5u l=1800n"],
                         ids=["no_l", "garbled_l", "other_unit"])
def test_reader_refuses(line):
    with pytest.raises(NetlistError, match="readable w and l"):
        resistors(line)
