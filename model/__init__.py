"""Phase model of the twin loop"""

from model.compare import LinearOscillator, model_error_pct
from model.linear import loop_at, sweep
from model.macro import Macro
from model.noise import budget
from model.params import ParameterError, load
from model.phase import Loop, run_cycles
from model.strike import pump_strikes

__all__ = ["LinearOscillator", "Loop", "Macro", "ParameterError", "budget", "load", "loop_at",
           "model_error_pct", "pump_strikes", "run_cycles", "sweep"]
