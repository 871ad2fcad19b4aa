"""Grenlo measurements: raw-file reading and the figures that sign-off judges."""


class GrenloError(Exception):
    """A measurement that cannot give a trustworthy figure."""


class CheckError(GrenloError):
    """A named check on a run failed; the run must print no figure."""

    def __init__(self, check, text):
        super().__init__(f"check {check} failed: {text}")
        self.check = check
