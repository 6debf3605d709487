"""ngspice runs of the DISTAL decks, with the kit header and cells that the sign-off tool hands a bench."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["spice/master.sp", "spice/channel.sp", "spice/distal.sp"]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"

# ERRORS ngspice reports without failing its exit code
FATAL = re.compile(r"(?im)^.*\b(error|fatal|cannot|can't find|unknown subckt|singular matrix|"
                   r"timestep too small|aborted|no such)\b.*$")


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    vdd: float
    temp: float

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not os.environ.get(key)]
        if missing:
            raise SimulationError(f"not run by the sign-off tool: {', '.join(missing)} unset")
        corner = cls(os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_HEADER"]),
                     Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]),
                     float(os.environ["SIGNOFF_TEMP"]))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        return corner


@dataclass
class RunCost:
    timepoints: int
    seconds: float

    @property
    def seconds_per_point(self):
        return self.seconds / self.timepoints


def deck(title, corner, body, levels=True):
    """Title, header, cells and levels, then the bench body."""
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    if levels:
        lines += [f".include {ROOT / level}" for level in LEVELS]
    lines += [body, ".end"]
    return "\n".join(lines) + "\n"


def deck_file(path, corner, parameters=None):
    """A deck of benches/ at a corner: its title, the header and cells, its parameters, then its own lines.

    The simulator options come with the header. Includes of project files are made absolute, since
    the run folder is not the project's root.
    """
    path = ROOT / path
    if not path.is_file():
        raise SimulationError(f"deck {path} is missing")
    title, *lines = path.read_text().splitlines()
    head = [title, f".include {corner.header}", f".include {corner.netlist}"]
    head += [f".param {name}={value}" for name, value in (parameters or {}).items()]
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and (ROOT / words[1]).is_file():
            lines[number] = f".include {ROOT / words[1]}"
    return "\n".join(head + lines) + "\n"


def run(text, folder, name, minutes=60):
    """Run one deck in batch mode in folder; return the log and the transient's cost."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.cir").write_text(text)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name} did not finish in {minutes} minutes") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode} on {name}; see {log}")
    fatal = [line for line in FATAL.findall(output) if "error(s)" not in line.lower()]
    if fatal:
        raise SimulationError(f"ngspice reported '{fatal[0].strip()}' on {name}; see {log}")
    return output, cost(output, log)


def cost(output, log="the log"):
    """Transient time points and analysis seconds from ngspice's accounting lines."""
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", output)
    seconds = re.search(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", output)
    if not points or not seconds:
        raise SimulationError(f"no transient accounting in {log}")
    return RunCost(int(points[1]), float(seconds[1]))
