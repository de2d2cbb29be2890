"""The block's netlist: an 8-bit shift register of level-converting flip-flops (python -m anysupply
block-netlist), written as structural Verilog with a table of the supply of each port.

Stage k (k = 0..7) is an inv_2 feeding the D input of a flip-flop; the kinds alternate, dfflc_mscc_1
on even stages and dfflc_phl_1 on odd ones. Stage 0's inverter takes the serial input `sin`; stage k's
takes the previous stage's output q[k-1], which swings to VDDH. inv_2's A is gate only and tolerates
VDDH, so the VDDH output may drive it (rule R2); its output, at VDDL, drives the flip-flop's D (rule R1).
dfflc_phl_1's D tolerates only VDDL, which is why every D is driven from an inv_2.

Function. Let s_n be `sin` sampled at the n-th rising edge of `clk`. Each stage inverts once in its
inv_2, and each dfflc_phl_1 once more (its output is QN), so after n rising edges, for n > k:

    q[k] = s_(n-k)    if k mod 4 is 2 or 3      (q[2], q[3], q[6], q[7])
    q[k] = ~s_(n-k)   if k mod 4 is 0 or 1      (q[0], q[1], q[4], q[5])

Two more outputs show the level shifter cclc_1 carrying a VDDL node to a VDDH port: sout = ~q[7]
(an inv_2 at VDDL, then cclc_1) and sinh = sin (cclc_1 straight from the VDDL input port).
Before stage k has seen k + 1 edges its output is unknown: the flip-flops have no reset.

There are two cclc_1 because the rows are gapless and of one width: cclc_1 is 11 sites wide, every
other cell an even number, so the cclc_1 count of each row must have one parity (see placement).

Power: VDDH, VDDL and VSS are not in the Verilog. The flow connects every instance's VDDH, VDDL and
VSS pins to the block's nets of those names (OpenROAD's add_global_connection); OpenROAD's Verilog
reader does not honour `ifdef, so the cells' USE_POWER_PINS form is not used here. Taps are not in
the Verilog either: placement.tcl creates them (place_inst -cell tap).
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import celldesc

MODULE = "anysupply_block"
GENERATOR = "python -m anysupply block-netlist"
OUT = Path("build/block")
STAGES = 8
FLOP_KINDS = ("dfflc_mscc_1", "dfflc_phl_1")  # even stages, odd stages
SUPPLIES = ("VDDH", "VDDL", "VSS")


@dataclass(frozen=True)
class Port:
    name: str
    direction: str  # input or output
    supply: str  # the supply its signal swings to (input) or is judged at (output)
    width: int = 1

    def bits(self) -> list[str]:
        if self.width == 1:
            return [self.name]
        return [f"{self.name}[{i}]" for i in range(self.width)]


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: tuple[tuple[str, str], ...]  # (pin, net) in the order written


@dataclass
class Block:
    module: str
    ports: list[Port] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)

    def wires(self) -> list[str]:
        bits = {b for p in self.ports for b in p.bits()}
        seen: list[str] = []
        for inst in self.instances:
            for _, net in inst.pins:
                if net not in bits and net not in seen:
                    seen.append(net)
        return seen

    def count(self) -> dict[str, int]:
        counts: dict[str, int] = {}
        for inst in self.instances:
            counts[inst.cell] = counts.get(inst.cell, 0) + 1
        return counts


def flop_kind(stage: int) -> str:
    return FLOP_KINDS[stage % 2]


def shift_register(stages: int = STAGES) -> Block:
    """The block: `stages` stages of inv_2 and a flip-flop, then the two level-shifted outputs."""
    block = Block(MODULE, ports=[
        Port("clk", "input", "VDDL"),
        Port("sin", "input", "VDDL"),
        Port("q", "output", "VDDH", width=stages),
        Port("sout", "output", "VDDH"),
        Port("sinh", "output", "VDDH"),
    ])
    previous = "sin"
    for k in range(stages):
        kind = flop_kind(k)
        flop = celldesc.describe(kind)  # its clock, data and output pins are its description's
        (out,) = flop.outputs
        block.instances.append(Instance(f"stage{k}_inv", "inv_2", (("A", previous), ("Y", f"d{k}"))))
        block.instances.append(Instance(f"stage{k}_ff", kind, ((flop.flop.clock, "clk"), (flop.flop.data, f"d{k}"), (out.name, f"q[{k}]"))))
        previous = f"q[{k}]"
    block.instances.append(Instance("sout_inv", "inv_2", (("A", previous), ("Y", "sout_l"))))
    block.instances.append(Instance("sout_ls", "cclc_1", (("A", "sout_l"), ("X", "sout"))))
    block.instances.append(Instance("sinh_ls", "cclc_1", (("A", "sin"), ("X", "sinh"))))
    return block


def expected_outputs(samples: list[int], stages: int = STAGES) -> dict[str, int | None]:
    """q[k], sout and sinh after len(samples) rising edges, samples[n-1] being sin at edge n; None where unknown.
    sinh is sin's present value, which the caller knows; it is left out."""
    n = len(samples)
    out: dict[str, int | None] = {}
    for k in range(stages):
        if n > k:
            s = samples[n - 1 - k]
            out[f"q[{k}]"] = s if k % 4 in (2, 3) else 1 - s
        else:
            out[f"q[{k}]"] = None
    last = out[f"q[{stages - 1}]"]
    out["sout"] = None if last is None else 1 - last
    return out


def verilog(block: Block) -> str:
    counts = ", ".join(f"{n} {cell}" for cell, n in sorted(block.count().items()))
    lines = [
        f"// Generated by {GENERATOR}; do not edit.",
        f"// {block.module}: an {STAGES}-bit shift register of level-converting flip-flops (Library design, section 11, step 1 form).",
        "// Stage k: inv_2 (VDDL) into the D of dfflc_mscc_1 (k even, output Q) or dfflc_phl_1 (k odd, output QN).",
        "// Stage 0's inv_2 takes sin; stage k's takes q[k-1] (VDDH; inv_2's A tolerates VDDH).",
        "// With s_n = sin at the n-th rising edge of clk, after n edges (n > k):",
        "//   q[k] = s_(n-k) for k mod 4 in {2, 3};  q[k] = ~s_(n-k) for k mod 4 in {0, 1}.",
        "//   sout = ~q[7] (inv_2, then cclc_1 to VDDH); sinh = sin (cclc_1 to VDDH).",
        "// Supplies: clk and sin swing to VDDL; q, sout and sinh to VDDH. Power pins VDDH, VDDL, VSS are",
        "// connected by the flow (add_global_connection); taps are placed by placement.tcl, not listed here.",
        f"// Instances: {counts}.",
        f"module {block.module} (",
        ",\n".join(f"  {p.name}" for p in block.ports),
        ");",
    ]
    for p in block.ports:
        rng = f"[{p.width - 1}:0] " if p.width > 1 else ""
        lines.append(f"  {p.direction} {rng}{p.name};")
    for w in block.wires():
        lines.append(f"  wire {w};")
    lines.append("")
    for inst in block.instances:
        conns = ", ".join(f".{pin}({net})" for pin, net in inst.pins)
        lines.append(f"  {inst.cell} {inst.name} ({conns});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def port_table(block: Block) -> str:
    lines = [
        f"# Generated by {GENERATOR}; do not edit.",
        "# The supply of each port of the block, read by the domain check: an input swings to it, an output is judged at it.",
        "# port direction supply",
    ]
    lines += [f"{p.name} {p.direction} {p.supply}" for p in block.ports]
    return "\n".join(lines) + "\n"


def write(out: Path = OUT) -> tuple[Path, Path]:
    block = shift_register()
    out.mkdir(parents=True, exist_ok=True)
    v = out / f"{block.module}.v"
    ports = out / f"{block.module}.ports"
    v.write_text(verilog(block))
    ports.write_text(port_table(block))
    return v, ports


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR, description="write the block's Verilog and port supply table")
    parser.add_argument("--out", type=Path, default=OUT, help=f"output folder (default {OUT})")
    args = parser.parse_args(argv)
    v, ports = write(args.out)
    counts = ", ".join(f"{n} {cell}" for cell, n in sorted(shift_register().count().items()))
    print(f"block-netlist: wrote {v} and {ports} ({counts})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
