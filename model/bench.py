#!/usr/bin/env python3
"""Model bench at one corner"""

import concurrent.futures
import os
import pathlib
import re
import resource
import statistics
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import macro_decks  # noqa: E402
import states  # noqa: E402
from icarus import IcarusError, compile_bench, kit_sources  # noqa: E402

ENVIRONMENT = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_PROCESS",
               "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_LOWV"]
JOBS = 1
OFFSET_SAMPLES = 8
OFFSET_SEEDS = range(1, OFFSET_SAMPLES + 1)
OFFSET_VDD = 1.2
PROBE_UA = 5.0
PROBE_DROP_V = 0.1
KICK_SHARE = 0.15
SENSE_MARGIN_MV = 1000 * macro_decks.SENSE_MARGIN
VERILOG_KIT = "libs.ref/sg13g2_stdcell/verilog"
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LOG_LINE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)")


class BenchError(Exception):
    pass


def read_measures(text, names):
    """The named 'name = number' figures of an ngspice or vvp log; any missing one is an error."""
    found = {}
    for line in text.splitlines():
        match = LOG_LINE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise BenchError(f"missing from the log: {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def kit_root(header_text):
    """Kit folder from the MOS library line of the corner header."""
    match = re.search(r"^\.lib\s+(\S+)/libs\.tech/ngspice/models/cornerMOSlv\.lib\s+(\w+)", header_text, re.M)
    if not match:
        raise BenchError("no cornerMOSlv.lib line in the header")
    return pathlib.Path(match.group(1))


def mismatch_header(header_text, seed):
    """The corner header with the MOS mismatch section and a fixed seed."""
    text, count = re.subn(r"^(\.lib\s+\S+/cornerMOSlv\.lib\s+mos_\w+?)(_mismatch)?\s*$", r"\1_mismatch",
                          header_text, flags=re.M)
    if count != 1:
        raise BenchError("header has no single cornerMOSlv.lib line to switch to mismatch")
    text, count = re.subn(r"^(\.option\b.*?)\bseed=\d+", rf"\1seed={seed}", text, flags=re.M)
    if count == 0:
        text += f".option seed={seed}\n"
    return text


class Corner:
    def __init__(self, environment):
        missing = [name for name in ENVIRONMENT if name not in environment]
        if missing:
            raise BenchError(f"environment lacks {', '.join(missing)}")
        self.folder = pathlib.Path(environment["SIGNOFF_DIR"])
        self.header = pathlib.Path(environment["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(environment["SIGNOFF_NETLIST"])
        self.name = environment["SIGNOFF_CORNER"]
        self.process = environment["SIGNOFF_PROCESS"]
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.temp = float(environment["SIGNOFF_TEMP"])
        self.lowv = int(float(environment["SIGNOFF_LOWV"]))
        self.seed = int(environment.get("SIGNOFF_SEED") or 1)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} not found")
        self.header_text = self.header.read_text()
        self.netlist_text = self.netlist.read_text()
        self.kit = kit_root(self.header_text)

    def includes(self, *files):
        """Header, the five signoff cells, then the schematic and kit files the deck needs."""
        lines = [f".include {self.header}", f".include {self.netlist}"]
        for name in files:
            path = ROOT / name if not name.startswith("/") else pathlib.Path(name)
            if not path.is_file():
                raise BenchError(f"{path} not found; run 'make -s build' first")
            lines.append(f".include {path}")
        return lines

    @property
    def stdcells(self):
        return str(self.kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


SCHEMATIC = ["spice/bitcell_half.sp", "spice/bitcell.sp", "spice/precharge.sp", "spice/colmux.sp"]


def column_fixture():
    """Drawn column with the second pair's mux leg and the wire between the legs, as in the slice."""
    return [
        "XCOL wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 preb 0 wsel d wen nblf lowv sae q rbl rblb wbl wblb bl blb vdd 0 column",
        "XCQ q 0 cparasitic c=10f",
        "XLEG vdd vdd rbl rblb wbl wblb vdd 0 vdd 0 colmux",
        "XCRBL rbl 0 cparasitic c=3f",
        "XCRBLB rblb 0 cparasitic c=3f",
        "XCWBL wbl 0 cparasitic c=3f",
        "XCWBLB wblb 0 cparasitic c=3f",
    ]


def buffered(name, points, cell="sg13g2_buf_2"):
    """A PWL source behind a kit buffer; points are (ns, level as a share of VDD)."""
    text = " ".join(f"{time:.4f}n {{{level}*vdd}}" for time, level in points)
    return [f"V{name.upper()} {name}_in 0 PWL({text})", f"XB{name.upper()} {name} {name}_in vdd 0 {cell}"]


def cell_states(first_row_value):
    """Cell 0 holds first_row_value, the other 15 cells 1."""
    cells = [(f"xcol.xpair_xcell{row}_", first_row_value if row == 0 else 1) for row in range(16)]
    return states.ic_lines(cells)


def read_deck(corner):
    """I_read on BLB held at VDD, and C_BL from a probe current on the floating BL."""
    lines = ["model: cell read current and bit-line capacitance, drawn column"]
    lines += corner.includes(*SCHEMATIC, corner.stdcells)
    lines += ["", "VDD vdd 0 {vdd}", "VLV lowv 0 {lowv*vdd}", "VD d 0 0", "VWEN wen 0 0", "VNBLF nblf 0 0",
              "VWSEL wsel 0 0", "VSAE sae 0 0"]
    lines += ["", "* word line 0 opens with the precharge still on, so BL carries no step when the probe starts"]
    lines += buffered("wl0", [(0, 0), (0.5, 0), (0.6, 1)])
    lines += buffered("preb", [(0, 0), (1.0, 0), (1.1, 1)])
    lines += ["", "* cell 0 holds q = 1, so it draws I_read from BLB only", "VBLB blb 0 {vdd}",
              f"IPROBE bl 0 PWL(0 0 1.5n 0 1.51n {PROBE_UA}u)"]
    lines += [""] + column_fixture() + [""] + cell_states(1)
    lines += ["", ".tran 5p 2.8n"] + read_measures_lines("bl") + [".end"]
    return lines


def read_measures_lines(line):
    """C_BL from the probe's fall on line, I_read from the current that VBLB delivers."""
    return [f".meas tran line_start when v({line})='vdd-0.02' fall=1",
            f".meas tran line_stop when v({line})='vdd-{0.02 + PROBE_DROP_V}' fall=1",
            f".meas tran c_bl_ff param='1e15*{PROBE_UA}e-6*(line_stop-line_start)/{PROBE_DROP_V}'",
            ".meas tran i_blb avg i(VBLB) from=2.2n to=2.7n",
            ".meas tran i_read_ua param='-1e6*i_blb'"]


def write_deck(corner, kick):
    """Access current into BL held at -kick x VDD, and the time the cell takes to flip."""
    lines = [f"model: cell write current with the bit line at {-kick:g} of VDD, drawn column"]
    lines += corner.includes(*SCHEMATIC, corner.stdcells)
    lines += ["", "VDD vdd 0 {vdd}", "VLV lowv 0 {lowv*vdd}", "VD d 0 0", "VWEN wen 0 0", "VNBLF nblf 0 0",
              "VWSEL wsel 0 0", "VSAE sae 0 0", "VPRE preb 0 {vdd}", f"VBL bl 0 {{{-kick}*vdd}}"]
    lines += buffered("wl0", [(0, 0), (0.5, 0), (0.6, 1)])
    lines += [""] + column_fixture() + [""] + cell_states(1)
    lines += ["", ".tran 5p 3n"] + write_measures_lines("wl0", "xcol.xpair_xcell0_q") + [".end"]
    return lines


def write_measures_lines(word_line, node):
    """Peak current from the cell into VBL, and word line up to the node at mid-rail."""
    return [".meas tran i_bl max i(VBL) from=0.4n to=1.5n",
            ".meas tran i_write_ua param='1e6*i_bl'",
            f".meas tran wl_rise when v({word_line})='vdd/2' rise=1",
            f".meas tran q_fall when v({node})='vdd/2' fall=1",
            ".meas tran t_flip_ns param='1e9*(q_fall-wl_rise)'"]


def kick_deck(corner, lowv):
    """A write of 0 through the driver with the kick, the word line opening after it."""
    lines = [f"model: negative bit-line depth with LOWV = {lowv}, drawn column"]
    lines += corner.includes(*SCHEMATIC, corner.stdcells)
    lines += ["", "VDD vdd 0 {vdd}", "VSAE sae 0 0"]
    lines += buffered("lowv", [(0, lowv)], "sg13g2_buf_1")
    lines += buffered("d", [(0, 0)], "sg13g2_buf_1")
    lines += ["", "* the macro's order: precharge off with the driver, kick, word line, then back"]
    lines += buffered("preb", [(0, 0), (0.2, 0), (0.3, 1), (5.0, 1), (5.1, 0)])
    lines += buffered("wsel", [(0, 0), (0.3, 0), (0.4, 1), (4.8, 1), (4.9, 0)])
    lines += buffered("wen", [(0, 0), (0.3, 0), (0.4, 1), (4.8, 1), (4.9, 0)])
    lines += buffered("nblf", [(0, 0), (2.0, 0), (2.1, 1), (4.5, 1), (4.6, 0)])
    lines += buffered("wl0", [(0, 0), (2.6, 0), (2.7, 1), (4.0, 1), (4.1, 0)])
    lines += [""] + column_fixture() + [""] + cell_states(1)
    lines += ["", ".tran 5p 5.5n"] + kick_measures_lines("bl", "xcol.xpair_xcell0_q") + [".end"]
    return lines


def kick_measures_lines(line, node):
    """Depth of the line's dip below VSS in percent of VDD, and whether the cell took the 0."""
    return [f".meas tran line_min min v({line}) from=1.9n to=4.5n",
            ".meas tran depth_pct param='-100*line_min/vdd'",
            f".meas tran q_end find v({node}) at=5.4n",
            ".meas tran written param='q_end < vdd/2 ? 1 : 0'"]


def wire_loads(netlist_text, nets):
    """Extracted wire capacitance of each column port in nets, summed over every capacitor on it."""
    start = netlist_text.find(".subckt column ")
    end = netlist_text.find(".ends column", start)
    if start < 0 or end < 0:
        raise BenchError("no column subcircuit in the netlist")
    totals = {net: 0.0 for net in nets}
    count = 0
    for line in netlist_text[start:end].splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C") or len(fields) < 4:
            continue
        count += 1
        for net in fields[1:3]:
            if net in totals:
                totals[net] += float(fields[3])
    if count == 0:
        raise BenchError("the column in the netlist has no wire capacitors")
    return totals


def control_sequence():
    """Reads of rows 15 and 14 on the drawn leg (A0 = 0), then a write to row 15."""
    sequence = macro_decks.Sequence(period=10.0, high=5.0)
    first = sequence.cycle(address=2 * 15)
    second = sequence.cycle(address=2 * 14)
    write = sequence.cycle(we=1, address=2 * 15, data=0x00)
    return sequence, first, second, write


CONTROL_NAMES = ["t_clk_wl_ns", "t_clk_sae_ns", "t_clk_done_ns", "t_clk_wl_write_ns", "t_clk_done_write_ns",
                 "t_wl_read_ns", "t_wl_write_ns", "t_sae_q_fall_ns", "t_sae_q_rise_ns", "split_fall_mv",
                 "split_rise_mv", "t_clk_q_fall_ns", "t_clk_q_rise_ns"]


def control_deck(corner):
    """Control, timing and decoder loaded as in the macro, with bit 0's drawn column in its place.

    The other seven bits are their loads only: a cell on each read row, a precharge block and a
    mux leg a pair, a write driver and a sense amplifier, and the drawn columns' extracted wire.
    """
    sequence, first, second, write = control_sequence()
    data = " ".join(f"D{bit}" for bit in range(8))
    registered = " ".join(f"d_q{bit}" for bit in range(8))
    rows = " ".join(f"WL{row}" for row in range(16))
    lines = ["model: CLK to word line, SAE, DONE and Q on the control, timing, decoder and drawn column"]
    lines += corner.includes(*SCHEMATIC, "spice/write_driver.sp", "build/rtl/mausel_ctrl.sp", corner.stdcells)
    lines += [f".option {macro_decks.ACCESS_OPTIONS}", "", "VDD vdd 0 {vdd}"]
    lines += macro_decks.sources(sequence)
    lines += ["", "* control registers, access timing and decode, as in the macro",
              f"XCTRL CLK CE WE A0 A1 A2 A3 A4 {data} LOWV RST_N done preb act we_q a_q0 a_q1 a_q2 a_q3 a_q4 "
              f"{registered} lowv_q vdd 0 mausel_ctrl",
              "XTIM act we_q preb wlen sae wen nblf done vdd 0 timing",
              f"XDEC a_q0 a_q1 a_q2 a_q3 a_q4 wlen preb wen {rows} rselb0 rselb1 wsel0 wsel1 vdd 0 row_decoder"]
    lines += [f"XCWL{row} WL{row} 0 cparasitic c=8f" for row in range(16)]

    lines += ["", "* bit 0: the drawn column, its second leg and the wire between the legs",
              f"XCOL {rows} preb rselb0 wsel0 d_q0 wen nblf lowv_q sae Q0 rbl rblb wbl wblb bl blb vdd 0 column",
              "XCQ0 Q0 0 cparasitic c=10f", "XLEG vdd vdd rbl rblb wbl wblb rselb1 wsel1 vdd 0 colmux"]
    lines += [f"XC{net.upper()} {net} 0 cparasitic c=3f" for net in ("rbl", "rblb", "wbl", "wblb")]

    lines += ["", "* the other bits' loads: the read rows' cells, both legs' precharge and mux, driver and amplifier"]
    for row in (14, 15):
        lines += [f"XROW{row}_{index} vdd vdd WL{row} vdd 0 bitcell" for index in range(15)]
    lines += [f"XPRE{index} vdd vdd preb vdd precharge" for index in range(15)]
    lines += [f"XMUX{index} vdd vdd vdd vdd vdd vdd rselb{index % 2} wsel{index % 2} vdd 0 colmux"
              for index in range(2, 16)]
    for bit in range(1, 8):
        lines += [f"XDRV{bit} wbl{bit} wblb{bit} d_q{bit} wen nblf lowv_q vdd 0 write_driver",
                  f"XCWBL{bit} wbl{bit} 0 cparasitic c=20f", f"XCWBLB{bit} wblb{bit} 0 cparasitic c=20f",
                  f"XSA{bit} vdd split sae Q{bit} vdd 0 sense_amp", f"XCQ{bit} Q{bit} 0 cparasitic c=10f"]
    lines += ["VSPLIT split 0 {vdd-0.1}"]
    lines += ["", "* the seven other drawn columns' wire on each net they share, from the extracted netlist"]
    shared = {"SAE": "sae", "WL15": "WL15", "WL14": "WL14", "PREB": "preb", "RSELB": "rselb0", "WSEL": "wsel0",
              "WEN": "wen", "NBLF": "nblf", "LOWV": "lowv_q"}
    for port, total in wire_loads(corner.netlist_text, shared).items():
        lines.append(f"XCX{port} {shared[port]} 0 cparasitic c={7e15 * total:.3f}f")

    lines += ["", "* row 15 of the drawn column holds 0 and row 14 holds 1; the latch holds 1 before the first read"]
    cells = [(f"xcol.xpair_xcell{row}_", 0 if row == 15 else 1) for row in range(16)]
    lines += states.ic_lines(cells)
    lines += macro_decks.amplifier_preset("xcol.xsa_", "Q0", 1)

    lines += ["", ".save v(CLK) v(WL15) v(sae) v(done) v(Q0) v(rbl) v(rblb)", ""]
    reads = ((first, "fall", 1), (second, "rise", 2))
    start = sequence.edge(first) - 0.5
    write_start = sequence.edge(write) - 0.5
    for name, node, begin in (("clk_wl", "WL15", start), ("clk_sae", "sae", start), ("clk_done", "done", start),
                              ("clk_wl_write", "WL15", write_start), ("clk_done_write", "done", write_start)):
        lines.append(f".meas tran {name} trig v(CLK) val='vdd/2' td={begin:.3f}n rise=1 "
                     f"targ v({node}) val='vdd/2' td={begin:.3f}n rise=1")
        lines.append(f".meas tran t_{name}_ns param='1e9*{name}'")
    for name, begin in (("wl_read", start), ("wl_write", write_start)):
        lines.append(f".meas tran {name} trig v(WL15) val='vdd/2' td={begin:.3f}n rise=1 "
                     f"targ v(WL15) val='vdd/2' td={begin:.3f}n fall=1")
        lines.append(f".meas tran t_{name}_ns param='1e9*{name}'")
    for index, edge, count in reads:
        begin = sequence.edge(index) - 0.5
        lines += [f".meas tran sae_q_{edge} trig v(sae) val='vdd/2' td={begin:.3f}n rise=1 "
                  f"targ v(Q0) val='vdd/2' td={begin:.3f}n {edge}=1",
                  f".meas tran t_sae_q_{edge}_ns param='1e9*sae_q_{edge}'",
                  f".meas tran clk_q_{edge} trig v(CLK) val='vdd/2' td={begin:.3f}n rise=1 "
                  f"targ v(Q0) val='vdd/2' td={begin:.3f}n {edge}=1",
                  f".meas tran t_clk_q_{edge}_ns param='1e9*clk_q_{edge}'",
                  f".meas tran rbl_{count} find v(rbl) when v(sae)='vdd/2' rise={count}",
                  f".meas tran rblb_{count} find v(rblb) when v(sae)='vdd/2' rise={count}",
                  f".meas tran split_{edge}_mv param='1000*abs(rbl_{count}-rblb_{count})'"]
    lines += [f".tran 20p {sequence.stop:.3f}n 0 1n", ".end"]
    return lines


def offset_deck(corner, seed):
    """benches/offset.sp on its own mismatch sample, at the corner but at OFFSET_VDD.

    The deck judges Q 2.8 ns after SAE, which the drawn amplifier does not reach at 0.90 V for
    splits of a few millivolts, so at 0.90 V its search settles on a wrong threshold.
    """
    body = (ROOT / "benches/offset.sp").read_text().splitlines()[1:]
    header = corner.folder / f"header_seed{seed}.spice"
    text, count = re.subn(r"^\.param\s+vdd\s*=.*$", f".param vdd={OFFSET_VDD}", mismatch_header(corner.header_text, seed),
                          flags=re.M)
    if count != 1:
        raise BenchError("header has no single .param vdd line")
    header.write_text(text)
    lines = [f"model: sense-amplifier offset, mismatch sample with seed {seed}", f".include {header}",
             f".include {corner.netlist}", f".include {ROOT / 'spice/colmux.sp'}", f".include {corner.stdcells}"]
    return lines + body


def access_deck(corner):
    """benches/access.sp as macro_decks.py types it, with this run's includes and preset."""
    preset = corner.folder / "preset_checkerboard.inc"
    states.write(preset, "checkerboard")
    lines = macro_decks.access_deck()
    title, body = lines[0], lines[1:]
    body = [line for line in body if not line.startswith(".include ../") and not line.startswith(".param lowv")]
    files = ["spice/mausel.sp", "spice/bitslice.sp", "spice/colpair.sp", *SCHEMATIC, "build/rtl/mausel_ctrl.sp",
             corner.stdcells, str(preset)]
    return [title] + corner.includes(*files) + body


ACCESS_NAMES = [f"t{edge}{bit}" for edge in ("fall", "rise") for bit in range(8)]


def run_ngspice(corner, name, lines, names):
    deck = corner.folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = corner.folder / f"{name}.log"
    print(f"running {name}", flush=True)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    try:
        figures = read_measures(text, names)
    except BenchError as error:
        raise BenchError(f"{name}: {error}, see {log}") from None
    print(f"finished {name}", flush=True)
    return figures


def write_spiceinit(corner):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        path = corner.kit / "libs.tech/ngspice/osdi" / name
        if not path.is_file():
            raise BenchError(f"{path} not found")
        lines.append(f"osdi {path}")
    (corner.folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def derive(corner, read, unassisted, assisted, kicks, timing, offsets):
    """Model parameters from the block figures."""
    vdd = corner.vdd

    # Effective threshold of the access device: drive linear in the overdrive at both line levels
    ratio = assisted["i_write_ua"] / unassisted["i_write_ua"]
    if ratio <= 1.0:
        raise BenchError(f"write current did not rise with the bit line below VSS (ratio {ratio:.3f})")
    vt_v = vdd * (ratio - 1.0 - KICK_SHARE) / (ratio - 1.0)

    # Pull-up and node capacitance that give both flip times: C VDD/2 = (I_write - I_pullup) t_flip
    charge_unassisted = unassisted["i_write_ua"] * unassisted["t_flip_ns"]
    charge_assisted = assisted["i_write_ua"] * assisted["t_flip_ns"]
    pullup_ua = (charge_assisted - charge_unassisted) / (assisted["t_flip_ns"] - unassisted["t_flip_ns"])
    c_node_ff = (unassisted["i_write_ua"] - pullup_ua) * unassisted["t_flip_ns"] / (vdd / 2)
    if pullup_ua < 0 or c_node_ff <= 0:
        raise BenchError(f"flip times give no pull-up and node capacitance ({pullup_ua:.3f} uA, {c_node_ff:.3f} fF)")

    return {
        "vdd_v": vdd,
        "i_read_ua": read["i_read_ua"],
        "c_bl_ff": read["c_bl_ff"],
        "v_sense_mv": SENSE_MARGIN_MV,
        "sa_offset_sigma_mv": statistics.stdev(offsets),
        "i_write_ua": unassisted["i_write_ua"],
        "vt_access_mv": 1000 * vt_v,
        "i_pullup_ua": pullup_ua,
        "c_node_ff": c_node_ff,
        "nbl_depth_low_pct": kicks[1]["depth_pct"],
        "nbl_depth_std_pct": kicks[0]["depth_pct"],
        "t_clk_wl_ns": timing["t_clk_wl_ns"],
        "t_clk_sae_ns": timing["t_clk_sae_ns"],
        "t_sae_q_ns": max(timing["t_sae_q_fall_ns"], timing["t_sae_q_rise_ns"]),
        "t_clk_wl_write_ns": timing["t_clk_wl_write_ns"],
        "t_wl_write_ns": timing["t_wl_write_ns"],
        "t_clk_done_ns": timing["t_clk_done_ns"],
    }


def access_errors(transistor, model):
    """Each read's slowest bit on transistors against the model, and the worse error in percent."""
    times, errors = {}, []
    for edge in ("fall", "rise"):
        transistor_ns = 1e9 * max(transistor[f"t{edge}{bit}"] for bit in range(8))
        model_ns = model[f"t_{edge}_ns"]
        times[edge] = (transistor_ns, model_ns)
        errors.append(100 * abs(model_ns - transistor_ns) / transistor_ns)
    return times, max(errors)


def command_line(corner):
    return (f"signoff sim signoff/mausel.toml model --corner {corner.name} --at vdd={corner.vdd:g} "
            f"--at lowv={corner.lowv}")


def write_parameters(corner, parameters, path):
    lines = [
        "# Mausel model parameters, written by model/bench.py (bench model of signoff/mausel.toml)",
        f"# Command: {command_line(corner)}, file params.txt of the run folder",
        f"# Corner {corner.name} (process {corner.process}, {corner.temp:g} C), VDD = {corner.vdd:g} V, "
        f"LOWV = {corner.lowv}, drawn column as extracted, other blocks schematic",
        f"# sa_offset_sigma_mv from {OFFSET_SAMPLES} mismatch samples of benches/offset.sp, seeds "
        f"{OFFSET_SEEDS[0]} to {OFFSET_SEEDS[-1]}, at {OFFSET_VDD} V; v_sense_mv is the design's sense margin",
    ]
    lines += [f"{name} = {value:.6g}" for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n")


def run_model(corner, parameters_path):
    """The model's reads in Icarus: CLK to Q of the falling and the rising read."""
    sources = [ROOT / "model/mausel.sv", ROOT / "model/access_tb.sv", ROOT / "rtl/mausel_ctrl.sv",
               *kit_sources(corner.kit / VERILOG_KIT)]
    image = corner.folder / "access_tb.vvp"
    print("running the model in Icarus", flush=True)
    compile_bench("access_tb", sources, image, corner.folder / "iverilog.log")
    run = subprocess.run(["vvp", "-n", str(image), f"+params={parameters_path}", f"+seed={corner.seed}",
                          f"+lowv={corner.lowv}"], capture_output=True, text=True)
    (corner.folder / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the model failed, see {corner.folder / 'model.log'}")
    figures = read_measures(run.stdout, ["t_fall_ns", "t_rise_ns", "errors"])
    if figures["errors"]:
        raise BenchError(f"the model read {figures['errors']:g} wrong words, see {corner.folder / 'model.log'}")
    return figures


def main():
    corner = Corner(os.environ)
    corner.folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(corner)

    # Start the macro first, since it is the longest run
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        access = pool.submit(run_ngspice, corner, "access", access_deck(corner), ACCESS_NAMES)
        timing = pool.submit(run_ngspice, corner, "control", control_deck(corner), CONTROL_NAMES)
        read = pool.submit(run_ngspice, corner, "read", read_deck(corner), ["i_read_ua", "c_bl_ff"])
        writes = [pool.submit(run_ngspice, corner, f"write_{index}", write_deck(corner, kick),
                              ["i_write_ua", "t_flip_ns"])
                  for index, kick in enumerate((0.0, KICK_SHARE))]
        kicks = [pool.submit(run_ngspice, corner, f"kick_lowv{lowv}", kick_deck(corner, lowv),
                             ["depth_pct", "written"]) for lowv in (0, 1)]
        offsets = [pool.submit(run_ngspice, corner, f"offset_seed{seed}", offset_deck(corner, seed), ["mv"])
                   for seed in OFFSET_SEEDS]
        results = {
            "read": read.result(),
            "unassisted": writes[0].result(),
            "assisted": writes[1].result(),
            "kicks": [future.result() for future in kicks],
            "timing": timing.result(),
            "offsets": [future.result()["mv"] for future in offsets],
        }
        transistor = access.result()

    for index, kick in enumerate(results["kicks"]):
        if kick["written"] != 1:
            raise BenchError(f"the kick deck with LOWV = {index} left the cell unwritten")

    # Parameters, then the model on them
    parameters = derive(corner, **results)
    parameters_path = corner.folder / "params.txt"
    write_parameters(corner, parameters, parameters_path)
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    model = run_model(corner, parameters_path)

    # Block figures that check the parameters
    print(f"t_flip_unassisted_ns = {results['unassisted']['t_flip_ns']:.4f}")
    print(f"t_flip_assisted_ns = {results['assisted']['t_flip_ns']:.4f}")
    timing = results["timing"]
    print(f"split_at_sae_mv = {min(timing['split_fall_mv'], timing['split_rise_mv']):.1f}")
    print(f"t_clk_q_column_ns = {max(timing['t_clk_q_fall_ns'], timing['t_clk_q_rise_ns']):.4f}")
    print(f"sa_offset_mean_mv = {statistics.mean(results['offsets']):.3f}")
    print(f"t_clk_done_write_ns = {timing['t_clk_done_write_ns']:.4f}")

    # Access times and the worse disagreement of the two reads
    times, worst = access_errors(transistor, model)
    for edge, (transistor_ns, model_ns) in times.items():
        print(f"t_access_{edge}_transistor_ns = {transistor_ns:.4f}")
        print(f"t_access_{edge}_model_ns = {model_ns:.4f}")
    print(f"t_access_err_pct = {worst:.2f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, IcarusError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
