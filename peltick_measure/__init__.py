from .curve import Curve, fit_curve, load_curve, save_curve
from .errors import MeasureError
from .signals import count_rising, crossings, edges_in, first_edge, frequency, last_edge, settling_time, value_at
from .trim import Trim, trim, worst
from .wrdata import Record, read_wrdata
