class PathError(Exception):
    pass
