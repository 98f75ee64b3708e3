import re
import subprocess
import sys
from pathlib import Path

import pytest

from cuarzo.extracted import COUNTS, NetlistError, rename, write_named

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
NAMED = ROOT / "build" / "extracted" / "bgr_core_named.spice"
SCALED = {"XQ1": 2, "XQ2": 5, "XQD": 3}
NETS = {"XQ1": ["c1", "base", "e", "vss"], "XQ2": ["c2", "base", "e2", "vss"], "XQD": ["c1", "vss", "vss", "vss"]}


def run(*args):
    return subprocess.run([sys.executable, "-m", "cuarzo.extracted", *map(str, args)], cwd=ROOT, capture_output=True, text=True)


def units(text):
    return [line.split() for line in text.splitlines() if "npn13g2" in line.lower() and not line.startswith("*")]


def core(edit=None):
    text = (CASES / "extracted_core.spice").read_text()
    if edit:
        old, new = edit
        assert old in text
        text = text.replace(old, new)
    return text


def full_core():
    lines = ["* bgr_core, extracted by Magic", ".subckt bgr_core vdd vss base vcas ld1 ld2"]
    number = 0
    for prefix, count in COUNTS.items():
        for _ in range(count):
            lines.append(f"X{number} {' '.join(NETS[prefix])} npn13g2 nx=1")
            number += 1
    lines += ["Cw0 base vss 1.1968e-15", ".ends bgr_core"]
    return "\n".join(lines) + "\n"


# NAMES BY NETS

def test_units_are_named_by_their_nets_in_file_order():
    text, found = rename(core(), SCALED)
    assert found == SCALED
    names = [fields[0] for fields in units(text)]
    assert names == ["XQD_0", "XQ2_0", "XQ2_1", "XQ1_0", "XQ2_2", "XQD_1", "XQ2_3", "XQ1_1", "XQ2_4", "XQD_2"]
    for fields in units(text):
        assert fields[1:5] == NETS[fields[0].rsplit("_", 1)[0]]


def test_selft_is_off_on_every_unit():
    text, _ = rename(core(), SCALED)
    for fields in units(text):
        assert fields[5:] == ["npn13g2", "nx=1", "selft=0"]


def test_given_selft_is_replaced():
    text, _ = rename(core(("X10 c2 base e2 vss npn13g2 nx=1", "X10 c2 base e2 vss npn13g2 SELFT=1 nx=1")), SCALED)
    assert "XQ2_0 c2 base e2 vss npn13g2 nx=1 selft=0" in text.splitlines()
    assert text.lower().count("selft=") == sum(SCALED.values())


def test_other_lines_are_unchanged():
    source = core().splitlines()
    named = rename(core(), SCALED)[0].splitlines()
    assert len(named) == len(source)
    kept = [line for line in source if "npn13g2" not in line]
    assert [line for line in named if "npn13g2" not in line] == kept
    assert kept[:2] == ["* Scaled stand-in for the extracted core, typed in the format of signoff extract", ".subckt bgr_core vdd vss base vcas ld1 ld2"]
    assert kept[-1] == ".ends bgr_core"


def test_full_core_from_the_command_line(tmp_path):
    source = tmp_path / "bgr_core.spice"
    source.write_text(full_core())
    target = tmp_path / "bgr_core_named.spice"
    result = run(source, target)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["q1_units = 24", "q2_units = 192", "dummy_units = 168"]
    names = [fields[0] for fields in units(target.read_text())]
    assert names == [f"{prefix}_{index}" for prefix, count in COUNTS.items() for index in range(count)]
    assert sorted(tmp_path.iterdir()) == sorted([source, target])


# BAD NETLISTS

@pytest.mark.parametrize(
    "edit, message",
    [
        (("X12 c1 base e vss", "X12 c1 base e2 vss"), "line 15: X12 has collector, base, emitter and substrate on c1 base e2 vss"),
        (("X9 c1 vss vss vss", "X9 c2 vss vss vss"), "line 12: X9 has collector"),
        (("X13 c2 base e2 vss", "X13 c2 base e2 sub"), "line 16: X13 has collector"),
        (("X12 c1 base e vss npn13g2", "X12 c1 base e npn13g2"), "line 15: cannot read npn13G2 unit"),
        (("X13 c2 base e2 vss npn13g2 nx=1", "X13 c2 base e2 vss npn13g2 nx=1 selft"), "line 16: cannot read the parameters"),
        (("X13 c2 base e2 vss npn13g2 nx=1", "X13 c2 base e2 vss npn13g2nx=1"), "line 16: cannot read npn13G2 unit"),
        (("X14 c1 vss vss vss npn13g2", "c1 vss vss vss X14 npn13g2"), "line 17: cannot read npn13G2 unit"),
        (("X4 e2 r1_1 vss rhigh", "XQ1_1 e2 r1_1 vss rhigh"), "another device already has the name xq1_1"),
        ((".subckt bgr_core", "* .subckt bgr_core"), "no .subckt line"),
    ],
)
def test_bad_unit_is_refused(edit, message):
    with pytest.raises(NetlistError, match=re.escape(message)):
        rename(core(edit), SCALED)


@pytest.mark.parametrize(
    "counts, message",
    [
        ({"XQ1": 3, "XQ2": 5, "XQD": 3}, "found 2 Q1 units where 3 are drawn"),
        ({"XQ1": 2, "XQ2": 5, "XQD": 4}, "found 3 leakage dummies where 4 are drawn"),
        (COUNTS, "found 2 Q1 units where 24 are drawn, 5 Q2 units where 192 are drawn, 3 leakage dummies where 168 are drawn"),
    ],
)
def test_wrong_count_is_refused(counts, message):
    with pytest.raises(NetlistError, match=re.escape(message)):
        rename(core(), counts)


def test_merged_units_are_refused():
    text = full_core().replace("X0 c1 base e vss npn13g2 nx=1", "X0 c1 base e vss npn13g2 nx=1 m=2")
    text = text.replace("X1 c1 base e vss npn13g2 nx=1\n", "")
    with pytest.raises(NetlistError, match="found 23 Q1 units where 24 are drawn"):
        rename(text)


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_netlist_is_refused(text):
    with pytest.raises(NetlistError, match="empty"):
        rename(text, SCALED)


# COMMAND LINE FAILURES

def test_missing_input_fails_and_writes_nothing(tmp_path):
    target = tmp_path / "named.spice"
    result = run(tmp_path / "absent.spice", target)
    assert result.returncode != 0
    assert "absent.spice: No such file or directory" in result.stderr
    assert not target.exists()


def test_failure_removes_an_old_copy(tmp_path):
    source = tmp_path / "bgr_core.spice"
    source.write_text(core())
    target = tmp_path / "named.spice"
    target.write_text("old copy\n")
    result = run(source, target)
    assert result.returncode != 0
    assert "found 2 Q1 units where 24 are drawn" in result.stderr
    assert list(tmp_path.iterdir()) == [source]


def test_empty_input_fails(tmp_path):
    source = tmp_path / "bgr_core.spice"
    source.write_text("")
    result = run(source, tmp_path / "named.spice")
    assert result.returncode != 0
    assert "the netlist is empty" in result.stderr
    assert list(tmp_path.iterdir()) == [source]


def test_copy_over_the_extraction_is_refused(tmp_path):
    source = tmp_path / "bgr_core.spice"
    source.write_text(full_core())
    result = run(source, source)
    assert result.returncode != 0
    assert source.read_text() == full_core()


def test_write_named_leaves_no_part_file(tmp_path):
    source = tmp_path / "bgr_core.spice"
    source.write_text(core())
    target = tmp_path / "out" / "named.spice"
    assert write_named(source, target, SCALED) == SCALED
    assert [path.name for path in target.parent.iterdir()] == ["named.spice"]


# REAL EXTRACTION
# Needs build/extracted/bgr_core_named.spice from make extracted, so it fails on a fresh clone.

@pytest.mark.extracted
def test_named_core():
    assert NAMED.is_file(), f"{NAMED.relative_to(ROOT)} is missing, run make extracted"
    found = dict.fromkeys(COUNTS, 0)
    dummies = set()
    for fields in units(NAMED.read_text()):
        prefix, index = fields[0].rsplit("_", 1)
        assert prefix in NETS, f"unexpected unit {fields[0]}"
        assert [net.lower() for net in fields[1:5]] == NETS[prefix], f"{fields[0]} is on {' '.join(fields[1:5])}"
        assert int(index) == found[prefix], f"{fields[0]} is out of order"
        assert fields[5].lower() == "npn13g2"
        assert [field.lower() for field in fields[6:] if field.lower().startswith("selft=")] == ["selft=0"], f"{fields[0]} keeps self-heating"
        found[prefix] += 1
        if prefix == "XQD":
            dummies.add(fields[0].lower())
    assert found == COUNTS

    # DUMMIES THAT THE DECKS SWITCH OFF
    control = (ROOT / "cells" / "bgr_core_dummies.ctl").read_text()
    altered = re.findall(r"^alter @q\.\{\$core\}\.(xqd_\d+)\.qnpn13g2\[off\] = 1$", control, re.MULTILINE)
    assert len(altered) == COUNTS["XQD"]
    assert set(altered) == dummies
