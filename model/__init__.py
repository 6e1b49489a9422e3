from model.evaluation import Figures, Prediction, figures, predict_levels
from model.parameters import ParameterError, Parameters, load, save

__all__ = ["Figures", "ParameterError", "Parameters", "Prediction", "figures", "load", "predict_levels", "save"]
