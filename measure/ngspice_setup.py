import glob
import os

import waveform as wf


def defined_cells(netlist):
    """Subcircuits that signoff's netlist defines, such as a drawn cell's extracted view."""
    try:
        with open(netlist) as handle:
            return {line.split()[1] for line in handle if line.lower().startswith(".subckt ") and len(line.split()) > 1}
    except OSError as error:
        raise wf.MeasureError(f"cannot read {netlist}: {error}") from error


def write_spiceinit(folder):
    """ngspice's start-up file for a run of our own: one thread, and the kit's compiled MOS models."""
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    found = sorted(glob.glob(os.path.join(models, "*.osdi")))
    if not found:
        raise wf.MeasureError(f"no OSDI models in {models}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\n")
        for model in found:
            handle.write(f"osdi {model}\n")
