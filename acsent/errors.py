class AcsentError(Exception):
    pass


class SimulationError(AcsentError):
    pass
