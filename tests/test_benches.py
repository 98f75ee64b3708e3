import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def generator():
    spec = importlib.util.spec_from_file_location("gen_bgr_core", ROOT / "cells" / "gen_bgr_core.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def joined(path):
    return re.sub(r"\n\+", " ", path.read_text())


# GENERATED FILES

def test_core_cell_matches_generator():
    gen = generator()
    committed = gen.CELL.read_text()
    assert gen.cell_text(committed) == committed, "bgr_core.spice is stale, run python3 cells/gen_bgr_core.py"


def test_dummies_off_matches_generator():
    gen = generator()
    assert gen.DUMMIES_OFF.read_text() == gen.dummies_off_text(), "bgr_core_dummies.ctl is stale, run python3 cells/gen_bgr_core.py"


def test_dummies_off_names_every_dummy_once():
    gen = generator()
    named = re.findall(r"^alter @q\.\{\$core\}\.(\S+)\.qnpn13g2\[off\] = 1$", gen.DUMMIES_OFF.read_text(), re.MULTILINE)
    dummies = re.findall(r"^(XQD_\d+) c1 vss vss vss npn13G2\b", gen.CELL.read_text(), re.MULTILINE)
    assert len(dummies) == gen.DUMMY_UNITS
    assert named == [name.lower() for name in dummies]


# OPERATING-POINT START

def test_guesses_follow_the_node_list():
    text = joined(ROOT / "benches" / "op_state.inc")
    nodes = re.search(r"^foreach node (.+)$", text, re.MULTILINE).group(1).split()
    nodeset = re.search(r"^\.nodeset (.+)$", text, re.MULTILINE).group(1)
    pairs = re.findall(r"v\(([\w.]+)\)=\{guess(\d+)\}", nodeset)
    assert pairs == [(node, str(index)) for index, node in enumerate(nodes, 1)]
    defaults = re.findall(r"\bguess(\d+)=", re.search(r"^\.param (guess.+)$", text, re.MULTILINE).group(1))
    assert defaults == [str(index) for index in range(1, len(nodes) + 1)]


# LOOP BENCH

def subcircuit(path, name):
    found = re.search(rf"^\.subckt {name} (.+?)^\.ends {name}$", path.read_text(), re.MULTILINE | re.DOTALL)
    assert found, f"{path.name} has no subcircuit {name}"
    return [line.split() for line in found.group(1).splitlines()[1:] if line.strip()]


def test_probed_top_follows_the_top_level():
    top = subcircuit(ROOT / "cells" / "cuarzo_ref.spice", "cuarzo_ref")
    probed = subcircuit(ROOT / "benches" / "loop.sp", "cuarzo_ref_probed")
    probes = [line for line in probed if line[0] in ("VPROBE", "IPROBE")]
    assert [line[:3] for line in probes] == [["VPROBE", "tap", "base"], ["IPROBE", "vss", "tap"]]
    instances = [line for line in probed if line not in probes]
    expected = [[("tap" if node == "base" and line[0] == "XTRIM" else node) for node in line] for line in top]
    assert instances == expected


# ZERO-CURRENT STATE

def test_zero_current_state_is_used_whole_by_both_decks():
    names = re.findall(r"\b(zero_\w+)=", joined(ROOT / "benches" / "zero_current_state.inc"))
    assert len(names) == len(set(names)) > 20
    for deck in (ROOT / "benches" / "deadstart.sp", ROOT / "benches" / "directed" / "zero_current.sp"):
        text = joined(deck)
        assert ".include benches/zero_current_state.inc" in text
        used = re.findall(r"v\([\w.]+\)=\{(zero_\w+)\}", text)
        assert sorted(used) == sorted(names), deck.name


# SUPPLY SPLIT

def test_split_top_follows_the_top_level():
    top = subcircuit(ROOT / "cells" / "cuarzo_ref.spice", "cuarzo_ref")
    split = subcircuit(ROOT / "benches" / "supply_split.sp", "cuarzo_ref_split")
    sources = [line for line in split if line[0].startswith("VSPLIT_")]
    instances = [line for line in split if line not in sources]
    assert not any("vdd" in line for line in instances), "a block of the split copy sits on the unsplit vdd"
    renamed = [[re.sub(r"^vdd_[a-z]+$", "vdd", node).replace("trim4_trim", "trim4") for node in line] for line in instances]
    assert renamed == top

    # One source from vdd (or trim4) to each split node, and every split node in use.
    split_nodes = {node for line in instances for node in line if re.fullmatch(r"vdd_[a-z]+|trim4_trim", node)}
    assert sorted(line[1] for line in sources) == sorted(split_nodes)
    assert all(line[2] == ("trim4" if line[1] == "trim4_trim" else "vdd") for line in sources)

    # The control section drives every source by its block name.
    blocks = re.search(r"^set blocks = \( (.+) \)$", (ROOT / "benches" / "supply_split.sp").read_text(), re.MULTILINE).group(1).split()
    assert sorted(blocks) == sorted(line[0][len("VSPLIT_"):].lower() for line in sources)
