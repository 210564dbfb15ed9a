"""Writes device_noise.txt, the noise1 plot of a small deck of the kit's devices inside a subcircuit and one plain
resistor, as ngspice writes it with a summary count. Run it with a header that loads the kit's models, such as
signoff's tt header: python3 tests/cases/make_device_noise.py HEADER."""

import subprocess
import sys
import tempfile
from pathlib import Path

DECK = """* per-device noise of kit devices
.include {header}
.subckt cell vdd out
xm1 out gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp1 out out vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58
xr1 vdd out 0 sky130_fd_pr__res_high_po w=0.69 l=20
vgate gate 0 dc 0.8
.ends cell
vsupply vdd 0 dc 1.8 ac 1
xc vdd out cell
rtop out 0 100k
.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames
noise v(out) vsupply dec 2 1e3 1e9 1
setplot previous
wrdata {table} all
.endc
.end
"""


def main(header):
    table = Path(__file__).with_name("device_noise.txt")
    with tempfile.TemporaryDirectory() as workdir:
        deck = Path(workdir) / "device_noise.sp"
        deck.write_text(DECK.format(header=Path(header).resolve(), table=table))
        (Path(workdir) / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, check=True, capture_output=True)


if __name__ == "__main__":
    main(sys.argv[1])
