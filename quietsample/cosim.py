"""Logic co-simulation library"""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [
    "rtl/pll_sync.sv",
    "rtl/pll_divider_domain.sv",
    "rtl/pll_lock_detect.sv",
    "rtl/pll_sequencer.sv",
    "rtl/pll_registers.sv",
    "rtl/pll_logic.sv",
]
COSIM_TOP = "rtl/pll_logic_cosim.sv"
LIBRARY = "pll_logic_cosim.so"
BUILD_SECONDS = 120


class BuildError(RuntimeError):
    pass


def build_library(folder, log=print):
    """Build the Verilator shared object of pll_logic_cosim into folder.

    The wrapper goes first in one source file, because vlnggen takes its top
    from the first module it reads.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / "pll_logic_cosim.v"
    library = folder / LIBRARY
    if library.exists():
        library.unlink()
    source.write_text("".join((ROOT / name).read_text() for name in [COSIM_TOP] + RTL))

    # run vlnggen with a short TMPDIR
    log("building the co-simulation library with vlnggen")
    environment = dict(os.environ, TMPDIR="/tmp")
    try:
        build = subprocess.run(
            ["ngspice", "vlnggen", "+systemverilogext+v", source.name],
            cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
            env=environment, timeout=BUILD_SECONDS,
        )
    except FileNotFoundError:
        raise BuildError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise BuildError(f"vlnggen took over {BUILD_SECONDS} s") from None
    if not library.exists():
        raise BuildError(f"vlnggen built no library:\n{build.stdout[-2000:]}{build.stderr[-2000:]}")
    return library
