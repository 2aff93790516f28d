# changes whenever measure.py changes a figure's meaning; part of every cache key
MEASUREMENT_VERSION = "measure-8"
