class MappingError(Exception):
    pass
