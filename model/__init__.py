"""Channel model."""

from .parameters import ParameterError, load_parameters, parse_parameters
from .channel import Channel, CELLS, vin_flat, vin_sine

__all__ = ["Channel", "CELLS", "ParameterError", "load_parameters", "parse_parameters", "vin_flat", "vin_sine"]
