from .converter import Converter
from .figures import FigureError, convert_dc, figures, linearity, ramp_codes, sine_codes, spectrum_figures
from .parameters import ParameterError, Parameters, ideal_parameters, read_parameters
