# =============================================================================
# faceff/errors.py  exception types
# =============================================================================


class FaceffError(Exception):
    """Base of every error that faceff reports to the user."""


class KitError(FaceffError):
    """A kit file, cell or header is missing or cannot be read."""


class RunError(FaceffError):
    """An ngspice run failed or its output could not be read."""


class LibertyError(FaceffError):
    """A Liberty file could not be written or read."""


class CharacterisationError(FaceffError):
    """A sweep or search did not reach a usable result."""
