"""The run folder of a command bench under signoff, and its ngspice runs."""

import os
import resource
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner that signoff runs the command at, from its environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        names = ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                 "SIGNOFF_VDD", "SIGNOFF_TEMP")
        missing = [name for name in names if not environ.get(name)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        try:
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except ValueError as error:
            raise SimulationError(f"signoff environment unreadable: {error}") from None
        self.name = environ["SIGNOFF_CORNER"]
        self.folder = Path(environ["SIGNOFF_DIR"]).resolve()
        self.header = Path(environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(environ["SIGNOFF_NETLIST"]).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(deck_text, folder, name):
    """Run one deck in folder and return its log and the CPU seconds it took.

    ngspice takes the device models from the .spiceinit that signoff points
    SPICE_USERINIT_DIR at, the same one its own decks use.
    """
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise SimulationError("SPICE_USERINIT_DIR is not set, so ngspice would load no device models")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    before = children_cpu_s()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    cpu = children_cpu_s() - before
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().lstrip().startswith(("error", "fatal"))
           or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line.lower()]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck}: {(bad or ['exit ' + str(done.returncode)])[0]}")
    return log, cpu
