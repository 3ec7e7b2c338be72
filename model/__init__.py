"""Line-cycle model of nowlan_quad."""

from .equations import FULL_SCALE, REFERENCE, output, thermal_voltage
from .parameters import ParameterError, Parameters, Transconductor, read, write

__all__ = ["FULL_SCALE", "REFERENCE", "ParameterError", "Parameters", "Transconductor", "output", "read",
           "thermal_voltage", "write"]
