import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from model.simulate import start, wait  # noqa: E402

ANCHOR = "  linearize\n"
WRITE = "  wrdata blocker_{$mode}.txt i(vsp) i(vsn)\n"


def main():
    """Runs the CI blocker deck unchanged but for a wrdata of the two main-device currents."""
    workdir = Path(os.environ["SIGNOFF_DIR"])
    title, body = (HERE / "blocker.sp").read_text().split("\n", 1)
    if body.count(ANCHOR) != 1:
        raise SystemExit("blocker_wave: benches/blocker.sp has no single linearize line")
    header, netlist = (Path(os.environ[key]).resolve() for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    deck = "\n".join([title, f".include {header}", f".include {netlist}", body.replace(ANCHOR, ANCHOR + WRITE)])
    code, log = wait(start(workdir, "blocker_wave", deck))
    if code != 0:
        raise SystemExit("ngspice failed on blocker_wave.sp, see blocker_wave/blocker_wave.log")
    for mode in ("hl", "lp"):
        if not (workdir / f"blocker_{mode}.txt").is_file():
            raise SystemExit(f"blocker_wave: ngspice wrote no blocker_{mode}.txt")
    for line in log.splitlines():
        if " = " in line and line.split(" = ")[0].isidentifier():
            print(line.strip())


if __name__ == "__main__":
    main()
