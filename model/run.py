# ---------------------------------------------------------------------------
# run.py  assemble and run the model's ngspice decks
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")

# Leaf cells, taken from the project's netlists where the sign-off netlist
# does not hold them
SCHEMATIC_CELLS = ["exccii_a", "exccii_b", "bias_mirror", "gm_loss",
                   "rectifier", "amp_integrator", "startup"]

SUPPORT = ["bias_inputs.spice", "code_pins.spice"]


class SimulationError(RuntimeError):
    pass


class Setup:
    """Corner and netlists of one run of the model bench."""

    def __init__(self, header, netlist, vdd, vmid, temp=27.0, osdi=None):
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)
        self.vdd = float(vdd)
        self.vmid = float(vmid)
        self.temp = float(temp)
        self.osdi = osdi

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                       os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_VMID"],
                       os.environ.get("SIGNOFF_TEMP", "27"))
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set") from None


def defined(netlist):
    """Subcircuits that a netlist defines, in lower case."""
    with open(netlist) as source:
        return {line.split()[1].lower() for line in source
                if line.lower().startswith(".subckt") and len(line.split()) > 1}


def top_level(folder):
    """Top level and harness with the core taken from the sign-off netlist."""
    with open(os.path.join(ROOT, "spice", "thaquadexciter.spice")) as source:
        lines = [line for line in source if not line.lower().startswith(".include core.spice")]
    with open(os.path.join(folder, "top.spice"), "w") as target:
        target.writelines(lines)

    with open(os.path.join(BENCHES, "harness.spice")) as source:
        text = source.read()
    text = text.replace(".include ../spice/thaquadexciter.spice", ".include top.spice")
    with open(os.path.join(folder, "harness.spice"), "w") as target:
        target.write(text)


def simulate(setup, deck, folder, params=None, timeout=3600):
    """Run one deck in its own folder; the corner's vdd and vmid are set last."""
    os.makedirs(folder, exist_ok=True)
    for name in SUPPORT:
        shutil.copy(os.path.join(BENCHES, name), folder)
    top_level(folder)

    with open(os.path.join(BENCHES, deck)) as source:
        lines = source.read().splitlines()
    title, body = lines[0], lines[1:]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()

    values = {"vdd": setup.vdd, "vmid": setup.vmid}
    values.update(params or {})
    run = [title,
           f".include {setup.header}",
           f".include {setup.netlist}"]
    present = defined(setup.netlist)
    run += [f".include {os.path.join(ROOT, 'build', 'netlist', cell + '.spice')}"
            for cell in SCHEMATIC_CELLS if cell not in present]
    if setup.osdi:
        run += [".control", f"pre_osdi {setup.osdi}", ".endc"]
    run += body
    run.append(".param " + " ".join(f"{name}={value}" for name, value in values.items()))
    run.append(".end")

    path = os.path.join(folder, "run.sp")
    with open(path, "w") as target:
        target.write("\n".join(run) + "\n")

    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=timeout)
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    if result.returncode != 0 or "\nError" in text or text.startswith("Error"):
        raise SimulationError(f"{deck} in {folder} failed, see run.log")
    return folder
