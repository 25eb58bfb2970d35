class MeasurementError(Exception):
    pass


class TouchstoneError(MeasurementError):
    pass


class RawFileError(MeasurementError):
    pass


class NetlistError(MeasurementError):
    pass
