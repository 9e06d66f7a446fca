"""Errors that the command line turns into one clear line and exit code 2."""


class ToolError(Exception):
    """A missing tool, kit, file or bad input; the message names it."""


class InputError(ToolError):
    """Bad user input at a place: file, line, column."""

    def __init__(self, path, line: int, col: int, msg: str):
        self.path, self.line, self.col, self.msg = str(path), line, col, msg
        super().__init__(f"{path}:{line}:{col}: {msg}")
