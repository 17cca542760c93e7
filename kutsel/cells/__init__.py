"""Cells of the PUF macro."""

from kutsel.cells import puf6t

CELLS = {"puf6t": puf6t}
