"""Errors the command reports to the user."""


class BridgeError(Exception):
    """A failure that stops a verb with a message naming its input."""


class KitError(BridgeError):
    pass


class DesignError(BridgeError):
    pass


class SimulationError(BridgeError):
    pass


class ToolMissing(BridgeError):
    pass
