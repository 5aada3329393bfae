from model.biquad import Biquad, Transadmittance
from model.parameters import ParameterError, load

__all__ = ["Biquad", "ParameterError", "Transadmittance", "load"]
