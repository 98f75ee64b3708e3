import tomllib

import pytest

from cuarzo import npnoff, seeds
from cuarzo.header import ROOT
from cuarzo.seeds import SeedError, at_temperature, report, spread, table, worst


def write_run(folder, corner, sample, tc=None, trimmed=None):
    if tc is not None:
        run = folder / "spec" / "tempco" / f"{corner}_sample_{sample}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"tc_ppm = {tc}\nvref_at_ref_v = 1.2\n")
    if trimmed is not None:
        run = folder / "spec" / "tempco_trimmed" / f"{corner}_sample_{sample}"
        run.mkdir(parents=True)
        code, vref, tc_after = trimmed
        (run / "command.log").write_text(f"code = {code}\nvref_trimmed_v = {vref}\ntc_trimmed_ppm = {tc_after}\n")


# SPREAD

def test_spread_of_known_values():
    mean, sigma, top = spread([10.0, 20.0, 30.0])
    assert (mean, sigma, top) == pytest.approx((20.0, 10.0, 50.0))


def test_spread_needs_two():
    with pytest.raises(SeedError, match="needs two"):
        spread([12.0])


# REPORT OF A RUN

def test_report_pairs_each_seed(tmp_path):
    write_run(tmp_path, "typical", 1, 12.5, (17, 1.2003, 10.0))
    write_run(tmp_path, "typical", 2, 30.0, (14, 1.1981, 20.0))
    rows = table(tmp_path)
    assert rows[1] == (12.5, {"code": 17.0, "vref_trimmed_v": 1.2003, "tc_trimmed_ppm": 10.0})
    lines, complete = report(rows, 2)
    assert complete
    assert lines[0] == "seed 1: code 16 12.50 ppm/C; trimmed code 17, 1.2003 V, 10.00 ppm/C"
    assert lines[-1].startswith("trimmed: 2 of 2 seeds, mean 15.00, sigma 7.07, mean plus 3 sigma 36.21")


def test_report_is_incomplete_without_a_figure(tmp_path):
    write_run(tmp_path, "fast_hot", 1, 12.5, (17, 1.2003, 10.0))
    write_run(tmp_path, "fast_hot", 2, None, (14, 1.1981, 20.0))
    write_run(tmp_path, "fast_hot", 3, 8.0, None)
    (tmp_path / "spec" / "tempco" / "fast_hot_sample_2").mkdir(parents=True)
    lines, complete = report(table(tmp_path), 3)
    assert not complete
    assert "seed 2: code 16 no figure" in lines[1]
    assert lines[2].endswith("trimmed no figure")


def test_report_counts_missing_seeds(tmp_path):
    write_run(tmp_path, "typical", 1, 12.5, (17, 1.2003, 10.0))
    write_run(tmp_path, "typical", 2, 13.5, (16, 1.2001, 11.0))
    _, complete = report(table(tmp_path), 30)
    assert not complete


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path, "typical", 1, "nan", None)
    with pytest.raises(SeedError, match="nan"):
        table(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(SeedError, match="no sample run"):
        table(tmp_path)


def test_report_command_fails_on_a_missing_seed(tmp_path, capsys):
    write_run(tmp_path, "typical", 1, 12.5, (17, 1.2003, 10.0))
    with pytest.raises(SystemExit, match="a seed has no figure"):
        seeds.main(["--report", str(tmp_path), "--samples", "2"])
    assert "seed 1" in capsys.readouterr().out


# WORST SEEDS

@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    found = dict(list({3: 40.0, 7: 80.0, 1: 10.0, 9: 60.0}.items())[::order])
    assert seeds.worst(found) == [7, 9, 3]


# TRIM AT 27 C

def test_header_moves_to_27_c():
    header = ".lib x mos_ff\n.temp 125\n.param vdd=3.6\n"
    assert at_temperature(header, 27) == ".lib x mos_ff\n.temp 27\n.param vdd=3.6\n"


@pytest.mark.parametrize("header", [".lib x mos_ff\n", ".temp 125\n.temp -40\n"])
def test_header_needs_one_temperature(header):
    with pytest.raises(SeedError, match="times, expected once"):
        at_temperature(header, 27)


def test_trim_body_starts_every_npn_off():
    body = seeds.trim_body()
    assert body.count(".include benches/npn_off.ctl") == 1
    assert body.index("set dut = xdut") < body.index(".include benches/npn_off.ctl") < body.index("\nop\n")


# NEWTON START

def test_npn_start_matches_the_cells():
    assert (ROOT / "benches" / "npn_off.ctl").read_text() == npnoff.text(npnoff.npn_paths(npnoff.subcircuits())), (
        "benches/npn_off.ctl is stale, run python3 -m cuarzo.npnoff"
    )


def test_npn_start_names_every_core_unit_once():
    paths = npnoff.npn_paths(npnoff.subcircuits())
    assert len(paths) == len(set(paths))
    core = [path for path in paths if path.startswith("xcore.")]
    assert len(core) == 24 + 192 + 168


def test_npn_start_walks_the_hierarchy(tmp_path):
    (tmp_path / "top.spice").write_text(".subckt cuarzo_ref a b\nXA a b cell_a\nXB a b cell_b\n.ends cuarzo_ref\n")
    (tmp_path / "a.spice").write_text(".subckt cell_a a b\nXQ1 a b b b npn13G2 Nx=1\nXM1 a b b b sg13_hv_nmos w=1u l=1u\n.ends cell_a\n")
    (tmp_path / "b.spice").write_text(".subckt cell_b a b\nXIN a b cell_a\n.ends cell_b\n")
    assert npnoff.npn_paths(npnoff.subcircuits(tmp_path)) == ["xa.xq1", "xb.xin.xq1"]


def test_tempco_bench_starts_every_npn_off():
    text = (ROOT / "benches" / "tempco.sp").read_text()
    control = text.index(".control")
    assert text.index(".include benches/op_state.inc") < control
    assert text.index("set dut = xdut", control) < text.index(".include benches/npn_off.ctl", control) < text.index("dc temp", control)


# COMMAND BENCHES

@pytest.mark.parametrize("config", ["benches/seeds.toml", "benches/loop_break.toml", "benches/worst_seeds.toml"])
def test_command_benches_list_every_cell(config):
    with open(ROOT / "signoff" / "cuarzo_ref.toml", "rb") as handle:
        cells = tomllib.load(handle)["library"]["cells"]
    with open(ROOT / config, "rb") as handle:
        benches = tomllib.load(handle)["bench"]
    for bench in benches:
        if "command" in bench:
            assert bench["cell"] == cells, f"{config}: bench {bench['name']} does not list the cells of signoff/cuarzo_ref.toml"
