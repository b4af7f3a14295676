"""A corner for a block bench run by hand: the header of benches/header.sh and an empty netlist,
so a deck includes every cell of analog/, in build/blocks/BENCH/CORNER."""
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import deck  # noqa: E402
from deck import ROOT, Corner  # noqa: E402

VDD = {"tt": 0.70, "ss": 0.665, "ff": 0.735}


def block_corner(bench, corner_name):
    folder = ROOT / "build" / "blocks" / bench / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(subprocess.run([str(ROOT / "benches" / "header.sh"), corner_name], check=True,
                                     capture_output=True, text=True).stdout
                      + ".option seed=1 method=trap\n")
    netlist = folder / "netlist.spice"
    netlist.write_text("* cells from analog/\n")
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {deck.OSDI}\n")
    return Corner(corner_name, VDD[corner_name], header, netlist, folder)
