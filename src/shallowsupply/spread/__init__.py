class SpreadError(Exception):
    pass
