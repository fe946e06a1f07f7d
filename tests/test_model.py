"""Real-number model and its bench"""

import os
import pathlib
import re
import subprocess
import sys
import types

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import icarus  # noqa: E402
import long  # noqa: E402


def parameters(name):
    """name = value pairs of a case file."""
    values = {}
    for line in (CASES / name).read_text().splitlines():
        line = line.split("#")[0].strip()
        if line:
            key, value = line.split("=")
            values[key.strip()] = float(value)
    return values


@pytest.fixture(scope="module")
def access_image(tmp_path_factory):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    assert (kit / "sg13g2_stdcell.v").is_file(), "kit Verilog models not found under PDK_ROOT"
    folder = tmp_path_factory.mktemp("model")
    image = folder / "access_tb.vvp"
    sources = [ROOT / "model/mausel.sv", ROOT / "model/access_tb.sv", ROOT / "rtl/mausel_ctrl.sv",
               *icarus.kit_sources(kit)]
    print("compiling the model")
    icarus.compile_bench("access_tb", sources, image, folder / "iverilog.log")
    return image


def simulate(image, *arguments):
    print(f"running the model with {' '.join(arguments)}")
    return subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)


def figures(output):
    return {match[0]: float(match[1]) for match in re.findall(r"^(\w+) = ([-\d.]+)$", output, re.M)}


# Access time by hand: split, then max(t_SAE, t_WL + C_BL dV / I_read) + t_SAQ
@pytest.mark.parametrize("case", ["model_params_known.txt", "model_params_slow_line.txt"])
def test_access_time_from_known_parameters(access_image, case):
    given = parameters(case)
    develop_ns = given["c_bl_ff"] * given["v_sense_mv"] / 1000 / given["i_read_ua"]
    expected_ns = max(given["t_clk_sae_ns"], given["t_clk_wl_ns"] + develop_ns) + given["t_sae_q_ns"]
    split_mv = 1000 * given["i_read_ua"] * (given["t_clk_sae_ns"] - given["t_clk_wl_ns"]) / given["c_bl_ff"]

    result = simulate(access_image, f"+params={CASES / case}")
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert found["errors"] == 0
    assert found["t_fall_ns"] == pytest.approx(expected_ns, abs=0.005)
    assert found["t_rise_ns"] == pytest.approx(expected_ns, abs=0.005)
    assert found["split_mv"] == pytest.approx(split_mv, rel=1e-3)


def test_known_cases_take_both_branches():
    known, slow = parameters("model_params_known.txt"), parameters("model_params_slow_line.txt")
    for given, line_slower in ((known, False), (slow, True)):
        develop_ns = given["c_bl_ff"] * given["v_sense_mv"] / 1000 / given["i_read_ua"]
        assert (given["t_clk_wl_ns"] + develop_ns > given["t_clk_sae_ns"]) == line_slower


def test_split_under_offset_reads_wrong(access_image):
    result = simulate(access_image, f"+params={CASES / 'model_params_offset.txt'}", "+seed=3")
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert found["split_mv"] == pytest.approx(0.5, rel=1e-3)

    # Every amplifier decides by its own offset, so both words read the same byte
    assert found["q_word31"] == found["q_word30"]
    assert found["errors"] >= 1


def test_missing_parameter_file_fails(access_image):
    result = simulate(access_image, f"+params={CASES / 'model_params_none.txt'}")
    assert result.returncode != 0
    assert "model_params_none.txt not found" in result.stdout + result.stderr


def test_no_parameter_file_given_fails(access_image):
    result = simulate(access_image)
    assert result.returncode != 0
    assert "+params" in result.stdout + result.stderr


def test_missing_parameter_fails(access_image):
    result = simulate(access_image, f"+params={CASES / 'model_params_missing.txt'}")
    assert result.returncode != 0
    assert "parameter t_sae_q_ns missing" in result.stdout + result.stderr


def test_unparsed_line_fails(access_image):
    result = simulate(access_image, f"+params={CASES / 'model_params_garbled.txt'}")
    assert result.returncode != 0
    assert "not parsed: i_read_ua = 10 uA" in result.stdout + result.stderr


# ngspice log reader of the bench
def test_reads_known_log():
    text = (CASES / "model_ngspice_known.txt").read_text()
    found = bench.read_measures(text, ["c_bl_ff", "i_read_ua", "i_blb"])
    assert found["c_bl_ff"] == pytest.approx(32.1656)
    assert found["i_read_ua"] == pytest.approx(10.7099)
    assert found["i_blb"] == pytest.approx(-1.070993e-05)


def test_garbled_log_fails():
    text = (CASES / "model_ngspice_garbled.txt").read_text()
    with pytest.raises(bench.BenchError, match="c_bl_ff"):
        bench.read_measures(text, ["c_bl_ff", "i_read_ua"])
    with pytest.raises(bench.BenchError):
        bench.read_measures("", ["c_bl_ff"])


def test_mismatch_header():
    header = (".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss\n"
              ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss\n"
              ".option seed=1 klu method=gear\n.param vdd=0.9\n")
    text = bench.mismatch_header(header, 7)
    assert "cornerMOSlv.lib mos_ss_mismatch\n" in text
    assert "cornerMOShv.lib mos_ss\n" in text
    assert ".option seed=7 klu" in text
    assert bench.kit_root(header) == pathlib.Path("/kit/ihp-sg13g2")
    with pytest.raises(bench.BenchError):
        bench.mismatch_header(".param vdd=0.9\n", 7)


def test_wire_loads_sum_each_capacitor_on_a_net():
    netlist = (".subckt column SAE PREB VSS\nX1 a SAE VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
               "Cw1 SAE VSS 2e-15\nCw2 PREB SAE 3e-15\nCw3 PREB VSS 1e-15\n.ends column\n")
    loads = bench.wire_loads(netlist, ["SAE", "PREB"])
    assert loads["SAE"] == pytest.approx(5e-15)
    assert loads["PREB"] == pytest.approx(4e-15)
    with pytest.raises(bench.BenchError):
        bench.wire_loads(".subckt sense_amp A B\n.ends sense_amp\n", ["SAE"])


# Write parameters from the two flip times, checked on a cell built from known values
def test_write_parameters_from_known_cell():
    vdd, threshold, pullup, node = 0.9, 0.55, 4.0, 3.5
    unassisted_ua = 16.0
    ratio = ((1 + bench.KICK_SHARE) * vdd - threshold) / (vdd - threshold)
    assisted_ua = unassisted_ua * ratio
    corner = types.SimpleNamespace(vdd=vdd)
    results = {
        "read": {"i_read_ua": 10.0, "c_bl_ff": 30.0},
        "unassisted": {"i_write_ua": unassisted_ua, "t_flip_ns": node * vdd / 2 / (unassisted_ua - pullup)},
        "assisted": {"i_write_ua": assisted_ua, "t_flip_ns": node * vdd / 2 / (assisted_ua - pullup)},
        "kicks": [{"depth_pct": 11.0}, {"depth_pct": 16.0}],
        "timing": {"t_clk_wl_ns": 2.0, "t_clk_sae_ns": 3.0, "t_sae_q_fall_ns": 1.2, "t_sae_q_rise_ns": 1.4,
                   "t_clk_wl_write_ns": 2.8, "t_wl_write_ns": 1.3, "t_clk_done_ns": 3.9},
        "offsets": [-10.0, 10.0, -10.0, 10.0],
    }
    derived = bench.derive(corner, **results)
    assert derived["vt_access_mv"] == pytest.approx(1000 * threshold, rel=1e-6)
    assert derived["i_pullup_ua"] == pytest.approx(pullup, rel=1e-6)
    assert derived["c_node_ff"] == pytest.approx(node, rel=1e-6)
    assert derived["t_sae_q_ns"] == 1.4
    assert derived["nbl_depth_low_pct"] == 16.0
    assert derived["nbl_depth_std_pct"] == 11.0
    assert derived["sa_offset_sigma_mv"] == pytest.approx(11.547, rel=1e-3)


def test_long_run_parser():
    text = "\n".join(f"{name} = 1" for name in long.FIGURES)
    assert long.parse(text)["lost_writes"] == 1
    with pytest.raises(ValueError, match="random_failures"):
        long.parse(text.replace("random_failures = 1", "random_failures = x"))


def test_worst_read_picked_in_both_orders():
    slow = {f"t{edge}{bit}": 5e-9 for edge in ("fall", "rise") for bit in range(8)}
    for late, early in (("fall", "rise"), ("rise", "fall")):
        transistor = dict(slow)
        transistor[f"t{late}3"] = 6e-9
        model = {f"t_{late}_ns": 6.6, f"t_{early}_ns": 5.1}
        times, worst = bench.access_errors(transistor, model)
        assert times[late] == pytest.approx((6.0, 6.6))
        assert times[early] == pytest.approx((5.0, 5.1))
        assert worst == pytest.approx(10.0)


def test_slower_amplifier_edge_picked_in_both_orders():
    corner = types.SimpleNamespace(vdd=0.9)
    base = {
        "read": {"i_read_ua": 10.0, "c_bl_ff": 30.0},
        "unassisted": {"i_write_ua": 16.0, "t_flip_ns": 0.14},
        "assisted": {"i_write_ua": 23.0, "t_flip_ns": 0.09},
        "kicks": [{"depth_pct": 11.0}, {"depth_pct": 16.0}],
        "offsets": [-10.0, 10.0],
    }
    timing = {"t_clk_wl_ns": 2.0, "t_clk_sae_ns": 3.0, "t_clk_wl_write_ns": 2.8, "t_wl_write_ns": 1.3,
              "t_clk_done_ns": 3.9}
    for fall, rise in ((1.2, 1.4), (1.4, 1.2)):
        derived = bench.derive(corner, timing=dict(timing, t_sae_q_fall_ns=fall, t_sae_q_rise_ns=rise), **base)
        assert derived["t_sae_q_ns"] == 1.4


# The bench's measures on ideal parts with known answers, in plain ngspice
def run_measures(tmp_path, name, lines, names):
    deck = tmp_path / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    print(f"running ngspice on {deck.name}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return bench.read_measures(result.stdout, names)


def test_read_measures_on_known_parts(tmp_path):
    lines = ["read measures on a 30 fF line and a 90 kOhm load", ".param vdd=0.9", "VDD vdd 0 {vdd}",
             "CLINE line 0 30f", "RPRE vdd line 1k", "SPRE vdd line ctl 0 switch", ".model switch sw vt=0.5",
             "VCTL ctl 0 PWL(0 1 1.0n 1 1.01n 0)", "RHOLD vdd line 1e12",
             f"IPROBE line 0 PWL(0 0 1.5n 0 1.51n {bench.PROBE_UA}u)",
             "VBLB blb 0 {vdd}", "RCELL blb 0 90k", ".tran 5p 2.8n"]
    lines = [line for line in lines if not line.startswith("RPRE")]
    found = run_measures(tmp_path, "read", lines + bench.read_measures_lines("line") + [".end"],
                         ["c_bl_ff", "i_read_ua"])
    assert found["c_bl_ff"] == pytest.approx(30.0, rel=0.02)
    assert found["i_read_ua"] == pytest.approx(10.0, rel=0.01)


def test_write_measures_on_known_parts(tmp_path):
    lines = ["write measures on a known current and known edges", ".param vdd=0.9", "VBL bl 0 0",
             "IDRAIN 0 bl PWL(0 0 0.6n 16u 1.5n 8u)",
             "VWL wl 0 PWL(0 0 0.5n 0 0.6n 0.9)", "VQ q 0 PWL(0 0.9 0.65n 0.9 0.75n 0)", ".tran 5p 3n"]
    found = run_measures(tmp_path, "write", lines + bench.write_measures_lines("wl", "q") + [".end"],
                         ["i_write_ua", "t_flip_ns"])
    assert found["i_write_ua"] == pytest.approx(16.0, rel=0.01)
    assert found["t_flip_ns"] == pytest.approx(0.15, abs=0.002)


# Write race by hand: C_node VDD/2 = (I_write (1 + d) VDD - Vt) / (VDD - Vt) - I_pullup) t_flip
def test_write_race_needs_the_deeper_kick(access_image):
    case = "model_params_write_race.txt"
    given = parameters(case)
    vdd, threshold = given["vdd_v"], given["vt_access_mv"] / 1000
    flip_ns = {}
    for lowv, depth in ((1, given["nbl_depth_low_pct"]), (0, given["nbl_depth_std_pct"])):
        drive_ua = given["i_write_ua"] * ((1 + depth / 100) * vdd - threshold) / (vdd - threshold)
        flip_ns[lowv] = given["c_node_ff"] * vdd / 2 / (drive_ua - given["i_pullup_ua"])
    assert flip_ns[1] < given["t_wl_write_ns"] < flip_ns[0]

    for lowv, lost in ((1, 0), (0, 2)):
        result = simulate(access_image, f"+params={CASES / case}", f"+lowv={lowv}")
        assert result.returncode == 0, result.stdout + result.stderr
        assert figures(result.stdout)["lost_writes"] == lost


def test_kick_measures_on_known_edges(tmp_path):
    lines = ["kick measures on a known dip", ".param vdd=0.9", "VBL line 0 PWL(0 0.9 1n 0 2.2n 0 2.3n -0.135 4n -0.1 4.6n 0)",
             "VQ q 0 PWL(0 0.9 3n 0.9 3.1n 0)", ".tran 5p 5.5n"]
    found = run_measures(tmp_path, "kick", lines + bench.kick_measures_lines("line", "q") + [".end"],
                         ["depth_pct", "written"])
    assert found["depth_pct"] == pytest.approx(15.0, rel=1e-3)
    assert found["written"] == 1
