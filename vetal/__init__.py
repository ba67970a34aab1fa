class MeasurementError(ValueError):
    pass


class DataFileError(MeasurementError):
    pass


class FrequencyRangeError(MeasurementError):
    pass
