# Block benches behind the loop model

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([A-Za-z][A-Za-z0-9_]*) = (\S+)\s*$")
CELL_INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/build/netlist/", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


class Corner:
    """The corner that signoff set, with its header and cells."""

    def __init__(self, environment=os.environ):
        try:
            self.name = environment["SIGNOFF_CORNER"]
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.vdd = float(environment["SIGNOFF_VDD"])
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set; run this through signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")

    def deck(self, bench, name=None, header_text=None, figures=()):
        """Run one bench deck at this corner and return the figures that it printed.

        The deck's title stays first, then the corner's header and cells, then
        the deck's body. The deck's own includes of leaf-cell netlists are
        dropped, because the cells come from signoff.
        """
        source = ROOT / bench
        lines = source.read_text().splitlines()
        if not lines:
            raise BenchError(f"{bench} is empty")
        name = name or source.stem
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(header_text if header_text is not None else self.header.read_text())
        body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:]
                if not CELL_INCLUDE.match(line)]
        deck = [lines[0], f".include {header}", f".include {self.netlist}", *body]
        (folder / "run.sp").write_text("\n".join(deck) + "\n")

        print(f"model: running {bench} at {self.name} in {folder}", flush=True)
        # Nested includes name $ROOT too, which ngspice reads from the environment
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, env={**os.environ, "ROOT": str(ROOT)})
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        if result.returncode != 0:
            raise BenchError(f"{bench} at {self.name} exited with {result.returncode}; "
                             f"see {folder / 'run.log'}")
        errors = [line for line in log.splitlines() if line.lower().startswith("error")]
        if errors:
            raise BenchError(f"{bench} at {self.name}: {errors[0]}")

        values = {}
        for line in log.splitlines():
            found = FIGURE.match(line.strip())
            if found:
                try:
                    values[found.group(1)] = float(found.group(2))
                except ValueError:
                    raise BenchError(f"{bench} at {self.name}: {found.group(1)} reads "
                                     f"'{found.group(2)}'") from None
        for figure in figures:
            if figure not in values:
                raise BenchError(f"{bench} at {self.name} printed no {figure}")
            if not np.isfinite(values[figure]):
                raise BenchError(f"{bench} at {self.name}: {figure} is {values[figure]}")
        return values

    def mismatch_header(self, seed):
        """The corner's header with mismatch on and a fixed seed, as signoff's samples have it."""
        text = self.header.read_text()
        text, switched = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$",
                                 ".param MC_MM_SWITCH=1", text)
        text, seeded = re.subn(r"(?im)^(\.option\s+.*\bseed=)\d+", rf"\g<1>{seed}", text)
        if switched != 1 or seeded != 1:
            raise BenchError("the header has no mismatch switch or seed to set")
        return text


def edge_table(values):
    """Effective bridge edge delays against the half's load current."""
    count = int(values["edge_points"])
    table = []
    for index in range(count):
        try:
            table.append((values[f"edge_current_a_{index}"], values[f"edge_rise_ns_{index}"] * 1e-9,
                          values[f"edge_fall_ns_{index}"] * 1e-9))
        except KeyError as missing:
            raise BenchError(f"bridge_edges printed no {missing.args[0]}") from None
    table.sort()
    current, rise, fall = (np.array(column) for column in zip(*table))
    if np.any(np.diff(current) <= 0):
        raise BenchError("bridge_edges repeats a load current")
    return current, rise, fall
