"""The whole front end in its fixture, as a deck and as a loaded circuit."""

import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from kelbal.ngspice import Shared, SimulationError
from kelbal.register import REGISTER, driver
from kelbal.trim import FIELDS, Code

ROOT = Path(__file__).resolve().parents[2]
FREQUENCY = 2.0e9
BAND = np.arange(1.94e9, 2.06e9 + 1e6, 5e6)
CODE_PINS = list(Code(0, 0, 0).bits())
UPPER_LEVELS = ["spice/hybrid_coil.spice", "spice/balance_core.spice", "spice/kelbal_pads.spice", "spice/kelbal.spice"]

# KLU factors the transients' 4000 equations in a third of Sparse's time; .noise needs Sparse
TRANSIENT_SOLVER = ".option klu"


def log(message):
    print(message, file=sys.stderr, flush=True)


def print_code(code):
    """Print the balance code as figures, one per array."""
    for array in FIELDS:
        print(f"code_{array} = {getattr(code, array)}")


def cpu_seconds():
    """CPU time of this process and of the simulations that it has waited for."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def environment():
    """Corner settings that signoff passes to a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def code_sources(code, vdd):
    """Code levels from the board, each through 1 kohm into its register buffer."""
    lines = []
    for pin, level in code.bits().items():
        lines += driver(pin, vdd * level, "vdd")
    return lines


def enable_sources(level):
    """Both enables from the board through their register buffers."""
    return driver("bias_en", level, "vdd") + driver("lna_en", level, "vdd")


def instance():
    pins = " ".join(CODE_PINS)
    return f"Xdut tx ant outp outn vdd vss bias_en lna_en {pins} kelbal"


def deck(header, netlist, code, vdd, body, title="kelbal front end", levels=UPPER_LEVELS):
    """A deck of the front end in its fixture, with the given sources and analyses."""
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / path}" for path in levels]
    lines.append(f".include {ROOT / 'benches' / 'fixture.spice'}")
    lines.append(f".include {REGISTER}")
    lines.append(instance())
    lines += code_sources(code, vdd)
    lines += body
    return "\n".join(lines) + "\n"


class FrontEnd:
    """The front end held in libngspice for a code search and its AC and noise runs."""

    def __init__(self, header, netlist, folder, vdd, start, levels=UPPER_LEVELS):
        self.vdd = vdd
        self.code = start
        body = [
            "* RF sources, switched between the two AC drives",
            "Vtx txs 0 dc 0 ac 1",
            "Vant ants 0 dc 0 ac 0",
            "* Enables held high",
            *enable_sources(vdd),
            "* Noise needs the sparse solver",
            ".option sparse",
        ]
        self.spice = Shared(folder)
        self.spice.load(deck(header, netlist, start, vdd, body, levels=levels))
        self.drive = None

    def set_code(self, code):
        old = self.code.bits()
        for pin, level in code.bits().items():
            if old[pin] != level:
                self.spice.command(f"alter v{pin} dc={self.vdd * level}")
        self.code = code

    def _drive(self, source):
        if self.drive != source:
            other = "vant" if source == "vtx" else "vtx"
            self.spice.command(f"alter {source} acmag=1")
            self.spice.command(f"alter {other} acmag=0")
            self.drive = source

    def ac(self, source, frequencies):
        """Differential output and antenna-resistor voltage for a 1 V AC drive on one source."""
        self._drive(source)
        self.spice.command("destroy all")
        self.spice.command(f"ac lin {len(frequencies)} {frequencies[0]} {frequencies[-1]}")
        # Uneven frequencies show up here, since ngspice spaces its points evenly
        frequency = self.spice.vector("frequency").real
        if len(frequency) != len(frequencies) or np.max(np.abs(frequency - frequencies)) > 1:
            raise SimulationError(f"AC ran at {frequency}, not at {frequencies}")
        output = self.spice.vector("outp") - self.spice.vector("outn")
        antenna = self.spice.vector("antw")
        return output, antenna

    def bridge_error(self, code, ant_gain):
        """Signed bridge error: TX gain over ANT gain at the differential output."""
        self.set_code(code)
        tx_gain, _ = self.ac("vtx", [FREQUENCY])
        return complex(tx_gain[0] / ant_gain)

    def noise_sweep(self, frequencies):
        """Input-referred noise density at the antenna source over evenly spaced frequencies."""
        self.spice.command("destroy all")
        self.spice.command(f"noise v(outp,outn) vant lin {len(frequencies)} {frequencies[0]} {frequencies[-1]}")
        self.spice.command("setplot noise1")
        frequency = self.spice.vector("frequency").real
        if len(frequency) != len(frequencies) or np.max(np.abs(frequency - frequencies)) > 1:
            raise SimulationError(f"noise ran at {frequency}, not at {frequencies}")
        return self.spice.vector("inoise_spectrum").real

    def noise_spectrum(self):
        """Input-referred noise density at the antenna source, one point at 2.0 GHz."""
        self.spice.command("destroy all")
        self.spice.command(f"noise v(outp,outn) vant lin 1 {FREQUENCY} {FREQUENCY}")
        self.spice.command("setplot noise1")
        return float(self.spice.vector("inoise_spectrum").real[0])
