"""Verilog-A model of the macro and its parameters from block simulations."""
import os
import subprocess
from pathlib import Path

from .measure import MeasureError

SOURCE = Path(__file__).resolve().parent.parent / "model" / "mulnullmixer.va"
PORTS = ("vdd", "vss", "rfp", "rfn", "lop", "lon", "ifp", "ifn", "vcm", "iref", "pd", "fast")


def extract(folder):
    """Model parameters at the corner of the environment, by name, in SI units.

    Runs block simulations in folder through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the core is
    the one that signoff simulates (extracted under the models configuration). Keys: gm1 (S),
    r_out (Ohm), c_out (F), eta, t_loop, r_filter (Ohm a side), c_filter (F, differential),
    f_pole (Hz), bypass_ratio, c_kick (F), tau_bias (s), vos (V). Raises MeasureError when a
    simulation fails or a figure cannot be read.
    """
    raise MeasureError("model extraction is not written yet")


def instance_line(name, nodes, parameters):
    """A .model card and an OSDI instance line (N<name>) of the model with the given parameters."""
    raise MeasureError("model instance is not written yet")


def compile_model(folder):
    """Compile the Verilog-A model into folder with OpenVAF and return the .osdi path."""
    raise MeasureError("model compilation is not written yet")
