#!/usr/bin/env python3
"""Macro testbench writer"""

import argparse
import pathlib

BITS = 8
WORDS = 32
PINS = ["CE", "WE", "A0", "A1", "A2", "A3", "A4"] + [f"D{bit}" for bit in range(BITS)] + ["LOWV", "RST_N"]
EDGE = 0.1
FIRST_EDGE = 2.0


class Sequence:
    """Cycles of pin values, and the reads with the word each must return."""

    def __init__(self, period, high):
        self.period = period
        self.high = high
        self.cycles = []
        self.memory = {}
        self.reads = []
        self.resets = []

    def edge(self, index):
        return FIRST_EDGE + index * self.period

    def cycle(self, ce=1, we=0, address=0, data=0, lowv="LOWV", reset_at=None):
        index = len(self.cycles)
        self.cycles.append({"CE": ce, "WE": we, "A": address, "D": data, "LOWV": lowv})
        if reset_at is not None:
            self.resets.append((index, reset_at))
        if not ce:
            return index
        if we:
            self.memory[address] = data if reset_at is None else None
        elif self.memory.get(address) is not None:
            self.reads.append((index, address, self.memory[address]))
        return index

    def idle(self, count=1, clock=True):
        for _ in range(count):
            self.cycles.append({"CE": 0, "WE": 0, "A": 0, "D": 0, "LOWV": "LOWV", "CLK": clock})

    def pin_levels(self, pin, cycle):
        if pin in ("CE", "WE", "LOWV"):
            return cycle[pin]
        if pin.startswith("A"):
            return cycle["A"] >> int(pin[1:]) & 1
        if pin.startswith("D"):
            return cycle["D"] >> int(pin[1:]) & 1
        raise ValueError(pin)

    def waveform(self, pin):
        """PWL points; each input changes as the clock falls before the edge that samples it.

        Changing inputs with the clock's falling edge saves the simulator a burst of edges a cycle.
        """
        if pin == "CLK":
            points = [(0, 0)]
            for index, cycle in enumerate(self.cycles):
                if not cycle.get("CLK", True):
                    continue
                rise = self.edge(index)
                points += [(rise, 0), (rise + EDGE, 1), (rise + self.high, 1), (rise + self.high + EDGE, 0)]
            return points
        if pin == "RST_N":
            points = [(0, 0), (1.0, 0), (1.0 + EDGE, 1)]
            for index, delay in self.resets:
                fall = self.edge(index) + delay
                rise = self.edge(index + 1) + self.period / 2
                points += [(fall, 1), (fall + EDGE, 0), (rise, 0), (rise + EDGE, 1)]
            return points
        points = [(0, self.pin_levels(pin, self.cycles[0]))]
        level = points[0][1]
        for index, cycle in enumerate(self.cycles):
            new = self.pin_levels(pin, cycle)
            if new != level:
                change = max(EDGE, self.edge(index) - self.period + self.high)
                points += [(change, level), (change + EDGE, new)]
                level = new
        return points

    @property
    def stop(self):
        return self.edge(len(self.cycles)) + 0.5


def pwl(points):
    return " ".join(f"{time:.4g}n {{{level}*vdd}}" if level not in (0, 1) else f"{time:.4g}n {'{vdd}' if level else '0'}"
                    for time, level in points)


def header(title, preset):
    return [
        title,
        ".include ../spice/mausel.sp",
        ".include ../spice/bitslice.sp",
        ".include ../build/rtl/mausel_ctrl.sp",
        f".include ../build/benches/preset_{preset}.inc",
        ".option method=gear reltol=1e-3 chgtol=1e-16",
        ".param lowv=0",
        "",
        "VDD vdd 0 {vdd}",
    ]


def drivers(sequence, top="mausel", supplies="vdd"):
    data = " ".join(f"D{bit}" for bit in range(BITS))
    outputs = " ".join(f"Q{bit}" for bit in range(BITS))
    lines = ["", "* pins through kit buffers, 100 ps edges"]
    for pin in ["CLK"] + PINS:
        lines.append(f"V{pin} {pin.lower()}_in 0 PWL({pwl(sequence.waveform(pin))})")
        lines.append(f"XB{pin} {pin} {pin.lower()}_in vdd 0 sg13g2_buf_1")
    lines += ["", "* macro and its output load",
              f"XMEM CLK CE WE A0 A1 A2 A3 A4 {data} LOWV RST_N {outputs} {supplies} 0 {top}"]
    lines += [f"XCQ{bit} Q{bit} 0 cparasitic c=10f" for bit in range(BITS)]
    return lines


def read_checks(sequence, split_mv=None):
    """A measure for every bit of every checked read, and the count of wrong bits.

    With split_mv, a bit whose split at the sense amplifier's inputs is under that many mV
    when SAE rises also counts as wrong.
    """
    lines = ["", "* read checks just before the next edge"]
    terms = []
    sense = {}
    for index, cycle in enumerate(sequence.cycles):
        if cycle["CE"] and not cycle["WE"]:
            sense[index] = len(sense) + 1
    for index, address, word in sequence.reads:
        strobe = sequence.edge(index + 1) - 0.2
        for bit in range(BITS):
            name = f"r{index}b{bit}"
            lines.append(f".meas tran {name} find v(Q{bit}) at={strobe:.4g}n")
            wrong = "1 : 0" if not word >> bit & 1 else "0 : 1"
            lines.append(f".meas tran e{index}b{bit} param='{name} > vdd/2 ? {wrong}'")
            terms.append(f"e{index}b{bit}")
            if split_mv:
                lines.append(f".meas tran p{index}b{bit} find v(xmem.xbit{bit}.rbl,xmem.xbit{bit}.rblb) "
                             f"when v(xmem.sae)='vdd/2' rise={sense[index]}")
                lines.append(f".meas tran n{index}b{bit} param='abs(p{index}b{bit}) < {split_mv / 1000:g} ? 1 : 0'")
                terms.append(f"n{index}b{bit}")
    sums = []
    for start in range(0, len(terms), 32):
        name = f"s{start // 32}"
        lines.append(f".meas tran {name} param='{' + '.join(terms[start:start + 32])}'")
        sums.append(name)
    lines.append(f".meas tran errors param='{' + '.join(sums) or '0'}'")
    return lines


def save_lines(extra=()):
    nodes = ["v(CLK)"] + [f"v(Q{bit})" for bit in range(BITS)] + list(extra)
    return ["", ".save " + " ".join(nodes)]


def function_deck():
    """Walking addresses with distinct bytes, so a stuck or shorted address bit aliases two of them.

    The clock is high for its 1.0 ns minimum only, so the self-timed access must outlast it.
    """
    sequence = Sequence(period=6.0, high=1.0)
    sequence.idle()
    words = [0, 1, 2, 4, 8, 16, 31]
    data = {word: (word * 0x25 + 0x5A) & 0xFF for word in words}
    for word in words:
        sequence.cycle(we=1, address=word, data=data[word])
    sequence.cycle(ce=0, we=1, address=0, data=~data[0] & 0xFF)
    for word in words:
        sequence.cycle(address=word)
    sequence.cycle(ce=0, we=1, address=2, data=~data[2] & 0xFF)
    sequence.cycle(we=1, address=30, data=0x96, reset_at=1.5)
    sequence.idle()
    for word in (0, 2, 31):
        sequence.cycle(address=word)
    lines = header("function: walking addresses, CE = 0 cycles, a reset during a write, short CLK high time", "zeros")
    lines += drivers(sequence) + save_lines() + read_checks(sequence)
    lines += ["", f".tran 20p {sequence.stop:.4g}n uic", ".end"]
    return lines


def pattern_deck():
    sequence = Sequence(period=10.0, high=1.0)
    sequence.idle()
    for kind in (0, 1):
        for word in range(WORDS):
            row, leg = word >> 1, word & 1
            value = 0xFF if (row + leg + kind) % 2 else 0x00
            sequence.cycle(we=1, address=word, data=value)
        for word in range(WORDS):
            sequence.cycle(address=word)
    lines = header("pattern: checkerboard and inverse over all words, short CLK high time", "inverse")
    sensed = ["v(xmem.sae)"] + [f"v(xmem.xbit{bit}.{line})" for bit in range(BITS) for line in ("rbl", "rblb")]
    lines += drivers(sequence) + save_lines(sensed) + read_checks(sequence, split_mv=100)
    lines += ["", f".tran 20p {sequence.stop:.4g}n uic", ".end"]
    return lines


def access_deck():
    sequence = Sequence(period=10.0, high=5.0)
    sequence.idle()
    reads = [sequence.cycle(address=word) for word in (31, 30, 31)]
    lines = header("access: CLK to Q on reads that toggle every output both ways", "checkerboard")
    lines += drivers(sequence) + save_lines()
    lines += ["", "* CLK to Q for every bit, rising on the second read and falling on the third"]
    names = []
    for index, edge in ((reads[1], "rise"), (reads[2], "fall")):
        start = sequence.edge(index) - 0.5
        for bit in range(BITS):
            name = f"t{edge}{bit}"
            lines.append(f".meas tran {name} trig v(CLK) val='vdd/2' td={start:.4g}n rise=1 "
                         f"targ v(Q{bit}) val='vdd/2' td={start:.4g}n {edge}=1")
            names.append(name)
    worst = names[0]
    for name in names[1:]:
        worst = f"max({worst}, {name})"
    lines.append(f".meas tran t_ns param='1e9*{worst}'")
    lines += ["", f".tran 20p {sequence.stop:.4g}n uic", ".end"]
    return lines


def energy_deck():
    sequence = Sequence(period=6.0, high=3.0)
    sequence.idle()
    write = sequence.cycle(we=1, address=12, data=0xA5)
    read = sequence.cycle(address=12)
    lines = header("energy: supply charge of one write and one read, typical", "checkerboard")
    lines = [line for line in lines if not line.startswith("VDD ")]
    groups = ("ctrl", "timing", "decoder", "slices")
    lines += [f"VDD{group.upper()} vdd_{group} 0 {{vdd}}" for group in groups]
    lines.append("VDD vdd 0 {vdd}")
    lines += drivers(sequence, "mausel_metered", " ".join(f"vdd_{group}" for group in groups))
    lines += save_lines([f"i(VDD{group.upper()})" for group in groups])
    lines += ["", "* energy of each block group in each cycle"]
    totals = {}
    for label, index in (("write", write), ("read", read)):
        start, stop = sequence.edge(index), sequence.edge(index + 1)
        for group in groups:
            lines.append(f".meas tran q_{label}_{group} integ i(VDD{group.upper()}) from={start:.4g}n to={stop:.4g}n")
        totals[label] = " + ".join(f"q_{label}_{group}" for group in groups)
    lines.append(f".meas tran pj param='-1e12*vdd*({totals['write']} + {totals['read']})/2'")
    for group in groups:
        lines.append(f".meas tran {group}_pj param='-1e12*vdd*(q_write_{group} + q_read_{group})/2'")
        lines.append(f".meas tran {group}_pct param='100*{group}_pj/pj'")
    lines += ["", f".tran 20p {sequence.stop:.4g}n uic", ".end"]
    return lines


def leakage_deck():
    sequence = Sequence(period=6.0, high=3.0)
    sequence.idle()
    sequence.cycle(address=3)
    sequence.idle(6, clock=False)
    lines = header("leakage: standby supply current after an access", "checkerboard")
    lines.append("VMACRO vdd_macro 0 {vdd}")
    lines += drivers(sequence, supplies="vdd_macro") + save_lines(["i(VMACRO)"])
    start = sequence.edge(len(sequence.cycles)) - 20.5
    lines += ["", "* mean macro supply current over the last 20 ns, clock stopped and CE low"]
    lines.append(f".meas tran i_idle avg i(VMACRO) from={start:.4g}n to={start + 20:.4g}n")
    lines.append(".meas tran na param='-1e9*i_idle'")
    lines += ["", f".tran 20p {sequence.stop:.4g}n uic", ".end"]
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=pathlib.Path, nargs="?", default=pathlib.Path(__file__).parent)
    args = parser.parse_args()
    decks = (("function", function_deck), ("pattern", pattern_deck), ("access", access_deck),
             ("energy", energy_deck), ("leakage", leakage_deck))
    for name, build in decks:
        path = args.folder / f"{name}.sp"
        path.write_text("\n".join(build()) + "\n")
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
