#!/usr/bin/env python3
"""Whole-generator copy of a bench that runs on the stand-in clock (benches/standin_clock.sp).

The copy is the bench itself with its ch0_clock or quad_clock instance replaced by jw_clkgen, so that
the stand-in can be compared with the product on the same channel, stimulus and solver settings
(review R21). Written into benches/blocks/ by `make standin-check`, so that a change to the bench
reaches its copy on the next run:

    python3 benches/blocks/full_copy.py benches/cmp_memory.sp benches/blocks/cmp_memory_full.sp

- Includes become $ROOT paths, since block decks are read from the project's root; the stand-in's
  include becomes jw_clkgen's.
- ch0_clock: the three other channels' pins load the generator's lines as in cmp_offset_full.sp.
- A bench without the sequencer gets its cm_trk and ring_go from kit inverters on sources timed as
  jw_seq times them from the rise of rc_run's source (trun): one clk500 cycle of common-mode track and
  ring_go four cycles after its end, as the stand-in's gck counts do. Such a bench also gets trtol 1,
  which ngspice sets on its own only where an XSPICE device is (the stand-in's ring, the sequencer).
"""

import argparse
import re
import sys
from pathlib import Path

STANDIN = re.compile(r"^(x\w+) (clk2g rc_run .*?) (\S+) (\S+) (ch0_clock|quad_clock)\s*$", re.M)

JW_CLKGEN = ("{name} clk2g rc_run cm_trk ring_go trk0 trk1 trk2 trk3 trkb0 trkb1 trkb2 trkb3 eq0 eq1 eq2 eq3 az0 az1 "
             "az2 az3\n+ azb0 azb1 azb2 azb3 lclk0 lclk1 lclk2 lclk3 dclk {vdd} {vss} jw_clkgen")

PIN_LOADS = """* the pin loads of the three channels left out, as in cmp_offset_full.sp
ctrk1 trk1 0 30f
ctrk2 trk2 0 30f
ctrk3 trk3 0 30f
ctrkb1 trkb1 0 30f
ctrkb2 trkb2 0 30f
ctrkb3 trkb3 0 30f
ceq1 eq1 0 10f
ceq2 eq2 0 10f
ceq3 eq3 0 10f
caz1 az1 0 5f
caz2 az2 0 5f
caz3 az3 0 5f
cazb1 azb1 0 2f
cazb2 azb2 0 2f
cazb3 azb3 0 2f
clclk1 lclk1 0 48f
clclk2 lclk2 0 48f
clclk3 lclk3 0 48f
"""

RELEASE = """* the sequencer's track and release as jw_seq times them: cm_trk for one clk500 cycle from
* rc_run, ring_go four cycles after the track's end (full_copy.py)
vfcmt fcmt 0 pwl(0 0 {{trun}} 0 {{trun+30p}} {{vdd}} {{trun+2n}} {{vdd}} {{trun+2.03n}} 0)
xfcp1 fcmtb fcmt {vdd} {vdd} sg13_lv_pmos w=1u l=0.13u
xfcn1 fcmtb fcmt 0 0 sg13_lv_nmos w=0.5u l=0.13u
xfcp2 cm_trk fcmtb {vdd} {vdd} sg13_lv_pmos w=1u l=0.13u
xfcn2 cm_trk fcmtb 0 0 sg13_lv_nmos w=0.5u l=0.13u
vfgo fgo 0 pwl(0 0 {{trun+10n}} 0 {{trun+10.03n}} {{vdd}})
xfgp1 fgob fgo {vdd} {vdd} sg13_lv_pmos w=1u l=0.13u
xfgn1 fgob fgo 0 0 sg13_lv_nmos w=0.5u l=0.13u
xfgp2 ring_go fgob {vdd} {vdd} sg13_lv_pmos w=1u l=0.13u
xfgn2 ring_go fgob 0 0 sg13_lv_nmos w=0.5u l=0.13u
"""


class CopyError(Exception):
    """The bench can't be turned into a whole-generator copy."""


def include_path(name):
    """A bench's include, as a path from the project's root."""
    if name == "standin_clock.sp":
        return "$ROOT/cells/jw_clkgen.sp"
    if name.startswith("../"):
        return "$ROOT/" + name[3:]
    return "$ROOT/benches/" + name


def copy(text, source="bench"):
    """The whole-generator copy of a stand-in bench's text."""
    if "standin_clock.sp" not in text:
        raise CopyError(f"{source} does not include standin_clock.sp")
    joined = re.sub(r"\n\+", " ", text)
    found = STANDIN.findall(joined)
    if len(found) != 1:
        raise CopyError(f"{source} has {len(found)} ch0_clock or quad_clock instances, where one is needed")
    name, _, vdd, vss, kind = found[0]
    sequencer = re.search(r"^x\w+ .* jw_seq\s*$", joined, re.M) is not None
    if not sequencer and not re.search(r"^\.param trun\b", text, re.M):
        raise CopyError(f"{source} has no sequencer and no trun parameter to time the release from")

    # the instance may span continuation lines: replace the whole statement
    lines = text.split("\n")
    out, index = [], 0
    while index < len(lines):
        line = lines[index]
        if line.startswith(name + " ") and "clk2g rc_run" in line:
            end = index + 1
            while end < len(lines) and lines[end].startswith("+"):
                end += 1
            statement = " ".join([line] + [rest[1:] for rest in lines[index + 1:end]])
            if not statement.rstrip().endswith(kind):
                raise CopyError(f"{source}: the {kind} instance does not end its statement")
            out.append(f"* CLOCK GENERATOR: jw_clkgen in place of the stand-in's {kind} (full_copy.py)")
            if not sequencer:
                out.append(RELEASE.format(vdd=vdd).rstrip("\n"))
            out.append(JW_CLKGEN.format(name=name, vdd=vdd, vss=vss))
            if kind == "ch0_clock":
                out.append(PIN_LOADS.rstrip("\n"))
            index = end
            continue
        include = re.match(r"^\.include\s+(\S+)\s*$", line)
        if include and not include.group(1).startswith("$"):
            line = f".include {include_path(include.group(1))}"
        out.append(line)
        index += 1
    result = "\n".join(out)
    if not sequencer:
        result = re.sub(r"^(\.option klu)\s*$", r"\1\n* trtol 1, as ngspice sets it for the stand-in's XSPICE ring (full_copy.py)\n.option trtol=1",
                        result, count=1, flags=re.M)
        if ".option trtol=1" not in result:
            raise CopyError(f"{source} has no '.option klu' line to add trtol after")
    title, rest = result.split("\n", 1)
    header = (f"{title} (whole clock generator)\n"
              f"* Written by benches/blocks/full_copy.py from benches/{Path(source).name}: the bench with jw_clkgen in\n"
              f"* place of the stand-in clock, for runs/standin_clock.rst. Do not edit; run make standin-check.\n")
    return header + rest


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", help="a bench on the stand-in clock")
    parser.add_argument("out", help="the copy to write")
    arguments = parser.parse_args(argv)
    try:
        text = copy(Path(arguments.bench).read_text(), arguments.bench)
    except (OSError, CopyError) as error:
        print(f"full_copy: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
