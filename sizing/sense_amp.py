#!/usr/bin/env python3
# Sense amplifier delay and offset shares
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit

STDCELL = kit.KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
# corner, supply, temperature (None keeps the corner's)
DELAY_POINTS = [("ss_cold", 0.90, None), ("ss_cold", 1.08, 85), ("tt", 1.20, None)]
SPLITS_MV = [50, 150]
STEP_MV = 10
AVT_MV_UM = 3.9
WORKERS = 4


def deck(netlist, corner, vdd, first_mv, second_mv, temp=None):
    """Two reads through 1 kOhm into 30 fF lines; the second is timed, Q is judged at its end.

    A split is RBL minus RBLB about VDD - 0.1 V. SAE comes from a kit buffer and is held low for
    3.4 ns between the reads, so the first read leaves the history of a real one.
    """
    middle = vdd - 0.1
    levels = [(middle + split / 2000, middle - split / 2000) for split in (first_mv, second_mv)]
    rise = "rise" if second_mv > 0 else "fall"
    return f"""sense amplifier, two reads
{kit.header(corner, temp=temp)}
.include {STDCELL}
{netlist}
VDD vdd 0 {vdd}
VRBL rbl_source 0 PWL(0 {levels[0][0]} 3n {levels[0][0]} 3.2n {levels[1][0]})
VRBLB rblb_source 0 PWL(0 {levels[0][1]} 3n {levels[0][1]} 3.2n {levels[1][1]})
RBL rbl_source rbl 1k
RBLB rblb_source rblb 1k
XCBL rbl 0 cparasitic c=30f
XCBLB rblb 0 cparasitic c=30f
VSAE sae_in 0 PWL(0 0 1n 0 1.1n {vdd} 2.5n {vdd} 2.6n 0 6n 0 6.1n {vdd})
XBSAE sae sae_in vdd 0 sg13g2_buf_2
XCSAE sae 0 cparasitic c=15f
XSA rbl rblb sae q vdd 0 sense_amp
XCQ q 0 cparasitic c=10f
{kit.TRANSIENT_OPTIONS}
.tran 5p 8n 0 20p
.meas tran t_sae when v(sae)={vdd / 2} rise=2
.meas tran t_q when v(q)={vdd / 2} {rise}=1 td=5.5n
.meas tran q_first find v(q) at=5.9n
.meas tran q_end find v(q) at=7.9n
.end
"""


def simulate(tag, text, names):
    folder = kit.run_folder(f"sense_amp/{tag}")
    return kit.values(kit.run(folder, "read.sp", text), *names)


def delay(netlist, corner, vdd, temp, split_mv, rising):
    """SAE to Q of a read that turns Q over, in ns."""
    second = split_mv if rising else -split_mv
    tag = f"delay_{corner}_{temp}_{vdd}_{split_mv}_{'rise' if rising else 'fall'}"
    text = deck(netlist, corner, vdd, -second, second, temp)
    t_sae, t_q, q_first = simulate(tag, text, ("t_sae", "t_q", "q_first"))
    if (q_first > vdd / 2) == rising:
        raise SystemExit(f"{tag}: the first read did not leave Q at the complement")
    return 1e9 * (t_q - t_sae)


def decides_one(netlist, split_mv, tag):
    # The first read goes 100 mV to the far side, as in the offset bench
    first = -100 if split_mv > 0 else 100
    (q_end,) = simulate(tag, deck(netlist, "tt", 1.2, first, split_mv), ("q_end",))
    return q_end > 0.6


def threshold(netlist, tag):
    """Split at which Q turns from 0 to 1, bisected to about 0.06 mV."""
    low, high = -60.0, 60.0
    for _ in range(11):
        middle = (low + high) / 2
        if decides_one(netlist, middle, tag):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def stepped(netlist, device):
    """The netlist with the device's gate raised by STEP_MV (an nMOS) or lowered (a pMOS)."""
    lines = netlist.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] == device:
            sign = -1 if "pmos" in line else 1
            gate = words[2]
            words[2] = f"{gate}_{device}"
            lines[index] = " ".join(words)
            lines.insert(index, f"VSTEP{device} {gate}_{device} {gate} {sign * STEP_MV / 1000}")
            return "\n".join(lines)
    raise SystemExit(f"no device {device} in the netlist")


def sigma_vt(line):
    width = float(re.search(r"w=([0-9.]+)u", line).group(1))
    length = float(re.search(r"l=([0-9.]+)u", line).group(1))
    return AVT_MV_UM / (width * length) ** 0.5


def main():
    parser = argparse.ArgumentParser(description="SAE to Q and offset shares of the sense amplifier schematic")
    parser.add_argument("--netlist", default=str(kit.SPICE / "sense_amp.sp"))
    parser.add_argument("--devices", default="XINA1 XINA2 XCNA XCPA XRSN XRDN XISP XISN XTAIL1",
                        help="devices of the RBL side whose gates are stepped")
    args = parser.parse_args()
    netlist = Path(args.netlist).read_text()

    # Time both edges at each point and split
    kit.say("SAE to Q, schematic, two reads, SAE from a kit buffer")
    jobs = [(corner, vdd, temp, split, rising) for corner, vdd, temp in DELAY_POINTS
            for split in SPLITS_MV for rising in (True, False)]
    with ThreadPoolExecutor(WORKERS) as pool:
        delays = list(pool.map(lambda job: delay(netlist, *job), jobs))
    for (corner, vdd, temp, split, rising), value in zip(jobs, delays):
        where = f"{corner}{'' if temp is None else f' at {temp} C'}"
        kit.say(f"  {where:14s} {vdd:.2f} V  {split:4d} mV  Q {'rise' if rising else 'fall'}  {value:.3f} ns")

    # Step each gate and weigh the shift by the device's Vt sigma
    kit.say(f"Offset shares at tt, 1.2 V: threshold shift for a {STEP_MV} mV gate step, times sigma of Vt ({AVT_MV_UM} mV um)")
    devices = args.devices.split()
    with ThreadPoolExecutor(WORKERS) as pool:
        thresholds = list(pool.map(lambda device: threshold(stepped(netlist, device) if device else netlist, device or "none"),
                                   [None] + devices))
    base, total = thresholds[0], 0.0
    for device, value in zip(devices, thresholds[1:]):
        line = next(line for line in netlist.splitlines() if line.split()[:1] == [device])
        share = (value - base) / STEP_MV * sigma_vt(line)
        total += share ** 2
        kit.say(f"  {device:7s} shift {value - base:+7.2f} mV  sigma Vt {sigma_vt(line):5.2f} mV  share {share:+6.2f} mV")
    kit.say(f"  threshold {base:+.2f} mV; offset sigma from both sides {(2 * total) ** 0.5:.2f} mV")


if __name__ == "__main__":
    main()
