class ScaleError(Exception):
    pass
