"""The one error prasize raises for bad input: it names the file and the key."""


class PrasizeError(Exception):
    """Bad input or a failed step; the message names the file and key concerned."""
