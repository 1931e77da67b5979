"""Errors that end a stage"""


class AnarkError(Exception):
    """An error that the command line reports on one line, without a traceback."""
