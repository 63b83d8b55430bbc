class FitError(Exception):
    pass
