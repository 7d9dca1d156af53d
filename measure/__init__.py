# ------------------------------------------------------------------------------
# __init__.py  Bohvane measurement figures from ngspice data
# ------------------------------------------------------------------------------


class MeasureError(ValueError):
    pass
