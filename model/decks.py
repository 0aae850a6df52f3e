import os
import re
import subprocess
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
TOP = PROJECT / "design" / "brukaz.spice"
UNIT_NPN = "npn13G2 Nx=1 selft=0"
UNIT_RPPD = "rppd w=2u l=6.2u"


class SimulationError(Exception):
    pass


# HEADERS

def read_header(path):
    text = Path(path).read_text()
    if ".lib" not in text.lower():
        raise SimulationError(f"{path}: no .lib line, not a model header")
    return text


def switch_sections(text, families, section_of):
    """Point the header's .lib lines of the named model families (mos, res, hbt)
    at other sections of the same files; section_of maps the old name to the new."""
    lines = []
    switched = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib":
            family = words[2].split("_")[0].lower()
            if family in families:
                wanted = section_of(words[2])
                if not re.search(rf"^\.lib\s+{re.escape(wanted)}\s*$",
                                 Path(words[1]).read_text(), re.I | re.M):
                    raise SimulationError(f"{words[1]} has no section {wanted}")
                line = f".lib {words[1]} {wanted}"
                switched.add(family)
        lines.append(line)
    missing = set(families) - switched
    if missing:
        raise SimulationError(f"header has no .lib line for {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def mismatch_header(text, families):
    """The kit's mismatch sections for the named model families."""
    return switch_sections(text, families, lambda section: section + "_mismatch")


def leaf_fixture(vdd, vbg, current, collector):
    """The curvature leaf alone, D2 set by a copy of P2 at the branch current,
    T2 and C1 held where the reference holds them. vt2 reads the net T2 sink
    and vc1 the net current into C1."""
    return [f"vdd vdd 0 dc {vdd}", f"ven en 0 dc {vdd}",
            f"ib d2 0 dc {current:.9e}",
            "xmp2 d2 d2 vdd vdd sg13_hv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u",
            f"vbg vbg 0 dc {vbg}",
            f"vtop tops 0 dc {vdd - 1.24:.4f}", "vt2 tops t2 dc 0",
            f"vc1 c1 0 dc {collector:.4f}",
            "xleaf vdd 0 en d2 vbg t2 c1 brukaz_curv"]


def top_subcircuit():
    """design/brukaz.spice without its block includes, which the netlist brings."""
    lines = [line for line in TOP.read_text().splitlines()
             if not line.lower().startswith(".include")]
    return "\n".join(lines) + "\n"


def bench_body(path):
    """A plain bench deck less its title, its include of the top level and its
    own supply parameter, which the header sets for the corner."""
    lines = Path(path).read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            target = words[1].strip("'\"")
            if target.endswith("design/brukaz.spice"):
                continue
            line = f".include {(Path(path).parent / target).resolve()}"
        elif words and words[0].lower() == ".param":
            kept = [word for word in re.sub(r"\s*=\s*", "=", line).split()[1:]
                    if not word.lower().startswith("vdd=")]
            if not kept:
                continue
            line = ".param " + " ".join(kept)
        body.append(line)
    return "\n".join(body) + "\n"


# NGSPICE



def spiceinit():
    if not os.environ.get("PDK_ROOT"):
        raise SimulationError("$PDK_ROOT is not set")
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError("no OSDI models under $PDK_ROOT/ihp-sg13g2")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    return "\n".join(lines) + "\n"


def run(folder, name, text, timeout=1800):
    """Run one deck in its own folder; any ngspice error fails the bench."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran over {timeout} s")
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    # gmin and source stepping print warnings on their way to an answer, and
    # the transient op that follows them prints an error if it fails too, so
    # only a final failure counts
    errors = [line for line in log.splitlines()
              if re.search(r"\berror\b|aborted|iteration limit|timestep too small", line, re.I)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {result.returncode}"
        raise SimulationError(f"{name}: {detail} (see {folder / (name + '.log')})")
    return folder
