#!/usr/bin/env python3
# Bitcell sizing
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import kit
from snm import read_table, snm_mv

VDD = 0.9
ASSIST = -0.14
C_BITLINE = "17f"
R_DRIVER = "1k"
WORKERS = 3
EDGE = 0.1

PG_LENGTHS = [0.13, 0.3, 0.5, 0.6, 0.8]
PU_WIDTHS = [0.15, 0.2, 0.3, 0.4]
PU_SWEEP = [0.25, 0.3, 0.35, 0.4]

# layout rules for the area estimate, um
ACTIVE_SPACE = 0.21
CONTACT = 0.16
CONTACT_TO_GATE = 0.11
CONTACT_ENCLOSURE = 0.07
NWELL_TO_ACTIVE = 0.31
# Add 10% for the cross-coupling gate contacts and Metal1 straps, which the strip model leaves out.
ROUTING = 1.1


def chosen_sizes():
    """Read W and L of XPU, XPD and XPG from the half-cell netlist."""
    text = (kit.SPICE / "bitcell_half.sp").read_text()
    sizes = {}
    for name in ("XPU", "XPD", "XPG"):
        match = re.search(rf"^{name}\s.*?w=([\d.]+)u\s+l=([\d.]+)u", text, re.M | re.I)
        if not match:
            sys.exit(f"no size for {name} in bitcell_half.sp")
        sizes[name[1:]] = (float(match[1]), float(match[2]))
    return sizes


def size_tag(sizes):
    return "_".join(f"{name.lower()}{w:g}x{l:g}" for name, (w, l) in sorted(sizes.items()))


def cell_ratio(sizes):
    (w_pd, l_pd), (w_pg, l_pg) = sizes["PD"], sizes["PG"]
    return (w_pd / l_pd) / (w_pg / l_pg)


# Device currents

def saturation_currents(corner, nmos, pmos):
    """I_D in uA at |Vgs| = |Vds| = VDD for each (w, l) in nmos and pmos."""
    lines = [kit.header(corner), f"VS vdd 0 {VDD}"]
    for i, (w, l) in enumerate(nmos):
        lines += [f"VN{i} dn{i} 0 {VDD}", f"XN{i} dn{i} vdd 0 0 sg13_lv_nmos w={w}u l={l}u"]
    for i, (w, l) in enumerate(pmos):
        lines += [f"VP{i} dp{i} 0 0", f"XP{i} dp{i} 0 vdd vdd sg13_lv_pmos w={w}u l={l}u"]
    lines += [".control", "op"]
    lines += [f"print -1e6*i(VN{i})" for i in range(len(nmos))]
    lines += [f"print 1e6*i(VP{i})" for i in range(len(pmos))]
    lines += [".endc", ".end", ""]
    folder = kit.run_folder(f"bitcell/currents_{corner}")
    output = kit.run(folder, "currents.sp", "\n".join(lines))
    numbers = [float(line.split("=")[1]) for line in output.splitlines()
               if re.match(r"\s*[-0-9e.]+\*i\(v[np]\d+\)\s*=", line.lower())]
    if len(numbers) != len(nmos) + len(pmos):
        sys.exit(f"currents at {corner}: expected {len(nmos) + len(pmos)} values, got {len(numbers)}")
    return numbers[:len(nmos)], numbers[len(nmos):]


# Cell decks

def half_cell(sizes):
    (w_pu, l_pu), (w_pd, l_pd), (w_pg, l_pg) = sizes["PU"], sizes["PD"], sizes["PG"]
    return "\n".join([
        ".subckt bitcell_half BIT WL IN OUT VDD VSS",
        f"XPU OUT IN VDD VDD sg13_lv_pmos w={w_pu}u l={l_pu}u",
        f"XPD OUT IN VSS VSS sg13_lv_nmos w={w_pd}u l={l_pd}u",
        f"XPG BIT WL OUT VSS sg13_lv_nmos w={w_pg}u l={l_pg}u",
        ".ends bitcell_half",
        (kit.SPICE / "bitcell.sp").read_text(),
    ])


def read_current(corner, sizes):
    """Bit-line current in uA of a cell holding 0 on the BL side, both lines at VDD, WL high."""
    deck = "\n".join([
        "* read current", kit.header(corner), half_cell(sizes), kit.TRANSIENT_OPTIONS,
        f"VDD vdd 0 {VDD}", f"VWL wl 0 {VDD}", f"VBL bl 0 {VDD}", f"VBLB blb 0 {VDD}",
        "X1 bl blb wl vdd 0 bitcell",
        f".ic v(x1.q)=0 v(x1.qb)={VDD}",
        ".control", "tran 10p 1n uic",
        "meas tran iread find i(VBL) at=1n",
        "meas tran q find v(x1.q) at=1n",
        ".endc", ".end", "",
    ])
    folder = kit.run_folder(f"bitcell/read_{corner}_{size_tag(sizes)}")
    current, q = kit.values(kit.run(folder, "read.sp", deck), "iread", "q")
    if q > VDD / 2:
        sys.exit(f"read at {corner} flipped the cell (q = {q:.3f} V)")
    return -1e6 * current, q


def butterfly(corner, sizes, word_line):
    """Read (word line high) or hold SNM in mV from two open-loop halves with both bit lines at VDD."""
    deck = "\n".join([
        "* butterfly", kit.header(corner), half_cell(sizes),
        f"VDD vdd 0 {VDD}", f"VWL wl 0 {VDD if word_line else 0}", f"VBIT bit 0 {VDD}",
        "VIN in 0 0",
        "XA bit wl in out_a vdd 0 bitcell_half",
        "XB bit wl in out_b vdd 0 bitcell_half",
        ".control", f"dc VIN 0 {VDD} 2m",
        "wrdata butterfly.txt v(out_a) v(out_b)",
        ".endc", ".end", "",
    ])
    folder = kit.run_folder(f"bitcell/butterfly_{corner}_{'read' if word_line else 'hold'}_{size_tag(sizes)}")
    kit.run(folder, "butterfly.sp", deck)
    return snm_mv(*read_table(folder / "butterfly.txt"))


def flips(corner, sizes, bit_line, width_ns):
    """True when a WL pulse of width_ns (at 50%) writes 0 into a cell holding 1."""
    start = 0.2
    fall = start + max(width_ns, EDGE)
    judge = fall + EDGE / 2 + 2.0
    top = f"{start + EDGE:.4f}n {VDD} " + (f"{fall:.4f}n {VDD} " if width_ns > EDGE else "")
    deck = "\n".join([
        "* write", kit.header(corner), half_cell(sizes), kit.TRANSIENT_OPTIONS,
        f"VDD vdd 0 {VDD}",
        f"VWL wl 0 pwl(0 0 {start}n 0 {top}{fall + EDGE:.4f}n 0)",
        f"VDRV drive 0 {bit_line}", f"RDRV drive bl {R_DRIVER}", f"CBL bl 0 {C_BITLINE}",
        f"VDRVB driveb 0 {VDD}", f"RDRVB driveb blb {R_DRIVER}", f"CBLB blb 0 {C_BITLINE}",
        "X1 bl blb wl vdd 0 bitcell",
        f".ic v(x1.q)={VDD} v(x1.qb)=0 v(bl)={bit_line} v(blb)={VDD}",
        ".control", f"tran 10p {judge + 0.1:.4f}n uic",
        f"meas tran q find v(x1.q) at={judge:.4f}n",
        ".endc", ".end", "",
    ])
    tag = "on" if bit_line < 0 else "off"
    folder = kit.run_folder(f"bitcell/write_{corner}_{tag}_{size_tag(sizes)}")
    (q,) = kit.values(kit.run(folder, "write.sp", deck), "q")
    return q < VDD / 2


def wl_crit(corner, sizes, bit_line, cap=5.0, resolution=0.01):
    """Shortest WL pulse in ns that flips the cell, by bisection; cap when none within it."""
    if not flips(corner, sizes, bit_line, cap):
        return None
    if flips(corner, sizes, bit_line, EDGE):
        return EDGE
    low, high = EDGE, cap
    while high - low > resolution:
        middle = (low + high) / 2
        if flips(corner, sizes, bit_line, middle):
            high = middle
        else:
            low = middle
    return high


def area_um2(sizes):
    """Cell area from the rules: two nMOS strips and two pMOS strips across, PG and PD in series along."""
    contacted = CONTACT + 2 * CONTACT_ENCLOSURE
    strip_n = max(sizes["PD"][0], sizes["PG"][0], contacted)
    strip_p = max(sizes["PU"][0], contacted)
    width = 2 * strip_n + 2 * strip_p + 4 * NWELL_TO_ACTIVE + 2 * ACTIVE_SPACE
    pitch = CONTACT + 2 * CONTACT_TO_GATE
    height = sizes["PG"][1] + sizes["PD"][1] + 2 * pitch
    return ROUTING * width * height, width, height


def bitline_charge(corner, sizes, bit_line, width_ns):
    """Charge in fC that the cell draws from the bit line during a write pulse."""
    start = 0.2
    fall = start + width_ns
    deck = "\n".join([
        "* write charge", kit.header(corner), half_cell(sizes), kit.TRANSIENT_OPTIONS,
        f"VDD vdd 0 {VDD}",
        f"VWL wl 0 pwl(0 0 {start}n 0 {start + EDGE:.4f}n {VDD} {fall:.4f}n {VDD} {fall + EDGE:.4f}n 0)",
        f"VBL bl 0 {bit_line}", f"VBLB blb 0 {VDD}",
        "X1 bl blb wl vdd 0 bitcell",
        f".ic v(x1.q)={VDD} v(x1.qb)=0",
        ".control", f"tran 5p {fall + 1:.4f}n uic",
        f"meas tran charge integ i(VBL) from=0 to={fall + 1:.4f}n",
        ".endc", ".end", "",
    ])
    folder = kit.run_folder(f"bitcell/charge_{corner}_{size_tag(sizes)}")
    (charge,) = kit.values(kit.run(folder, "charge.sp", deck), "charge")
    return 1e15 * charge


def table(rows, heading):
    widths = [max(len(str(row[i])) for row in [heading] + rows) for i in range(len(heading))]
    for row in [heading] + rows:
        kit.say("  " + "  ".join(str(cell).rjust(width) for cell, width in zip(row, widths)))


def main():
    sizes = chosen_sizes()
    kit.say(f"bitcell sizing at {VDD} V, chosen " + ", ".join(f"{name} {w}/{l}" for name, (w, l) in sizes.items()))

    # sweep access length against pull-up width
    kit.say("\nsweeping I_PG/I_PU at sf_cold (W = 0.15 um access, pull-up at L = 0.13 um)")
    access = [(0.15, length) for length in PG_LENGTHS]
    pullups = [(width, 0.13) for width in PU_WIDTHS]
    pg, pu = saturation_currents("sf_cold", access, pullups)
    rows = [[f"{l:g}", f"{i_pg:.1f}"] + [f"{i_pg / i_pu:.2f}" for i_pu in pu] for (_, l), i_pg in zip(access, pg)]
    table(rows, ["L_PG", "I_PG uA"] + [f"PU {w:g}u" for w, _ in pullups])

    # currents of the chosen devices
    kit.say(f"\nchosen devices, cell ratio PD/PG = {cell_ratio(sizes):.2f}")
    rows = []
    ratio = {}
    for corner in kit.CORNERS:
        (i_pg, i_pd), (i_pu,) = saturation_currents(corner, [sizes["PG"], sizes["PD"]], [sizes["PU"]])
        i_read, _ = read_current(corner, sizes)
        ratio[corner] = i_pg / i_pu
        rows.append([corner, f"{i_pg:.2f}", f"{i_pu:.2f}", f"{i_pg / i_pu:.2f}", f"{i_read:.2f}"])
    table(rows, ["corner", "I_PG uA", "I_PU uA", "I_PG/I_PU", "I_read uA"])
    kit.say(f"  sf_cold I_PG/I_PU = {ratio['sf_cold']:.2f}")
    i_read, _ = read_current("ss_cold", sizes)
    kit.say(f"  ss_cold read current = {i_read:.2f} uA")

    # estimate area
    area, width, height = area_um2(sizes)
    kit.say(f"\narea estimate {width:.2f} x {height:.2f} um with {ROUTING:g}x routing = {area:.2f} um2")

    # butterflies
    kit.say("\nbutterfly SNM, both bit lines at VDD")
    rows = []
    snm = {}
    for corner in kit.CORNERS:
        snm[corner] = (butterfly(corner, sizes, True), butterfly(corner, sizes, False))
        rows.append([corner, f"{snm[corner][0]:.1f}", f"{snm[corner][1]:.1f}"])
    table(rows, ["corner", "read mV", "hold mV"])

    # critical word-line pulse
    kit.say(f"\nWL_crit, bisected to 10 ps, {C_BITLINE}F line driven through {R_DRIVER} ohm")
    crit = {}
    for corner in ("tt", "sf_cold"):
        for bit_line in (0.0, ASSIST):
            value = wl_crit(corner, sizes, bit_line)
            crit[corner, bit_line] = 5.0 if value is None else value
            shown = "no flip within 5 ns" if value is None else f"{value:.3f} ns"
            kit.say(f"  {corner:8s} BL at {bit_line:+.2f} V: {shown}")
    charge = bitline_charge("sf_cold", sizes, ASSIST, crit["sf_cold", ASSIST])
    kit.say(f"  sf_cold charge drawn from the line in the assisted pulse: {charge:.2f} fC")

    # sweep pull-up width for the write
    kit.say("\nsweeping pull-up width at sf_cold (off / on, ns)")
    def sweep(width):
        trial = dict(sizes, PU=(width, sizes["PU"][1]))
        return width, wl_crit("sf_cold", trial, 0.0), wl_crit("sf_cold", trial, ASSIST)
    with ThreadPoolExecutor(WORKERS) as pool:
        for width, off, on in pool.map(sweep, PU_SWEEP):
            kit.say(f"  PU {width:g} um: {'none' if off is None else f'{off:.3f}'} / {'none' if on is None else f'{on:.3f}'}")

    # check the rules
    minimum = all(w >= 0.15 and l >= 0.13 for w, l in sizes.values())
    worst_on = max(crit["tt", ASSIST], crit["sf_cold", ASSIST])
    worst_off = max(crit["tt", 0.0], crit["sf_cold", 0.0])
    # The write is not judged here. I_PG/I_PU and the nominal WL_crit ratio predicted neither the
    # unassisted tail at 0.90 V nor the lost writes at 1.32 V; the cell is judged by signoff's
    # rows under mismatch: wl_crit, the goal wl_crit_ratio, nbl_written_std and the writing
    # quarters of pattern. The figures above are printed for reference only.
    kit.say(f"\nfor reference: I_PG/I_PU {ratio['sf_cold']:.2f} at sf_cold, nominal WL_crit "
            f"{worst_on:.3f} ns assisted against {worst_off:.3f} ns unassisted")
    checks = [
        ("W >= 0.15 um, L >= 0.13 um", minimum),
        (f"area {area:.2f} um2 <= 6", area <= 6),
        (f"cell ratio {cell_ratio(sizes):.2f} in 1.5 to 2.5", 1.5 <= cell_ratio(sizes) <= 2.5),
        (f"read SNM at tt {snm['tt'][0]:.1f} mV >= 60 (nominal)", snm["tt"][0] >= 60),
    ]
    kit.say("\nchecks")
    for text, passed in checks:
        kit.say(f"  {'PASS' if passed else 'FAIL'}  {text}")
    failed = sum(not passed for _, passed in checks)
    kit.say(f"{len(checks) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
