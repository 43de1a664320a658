"""prasize: sizing tool for an internally compensated LDO with variable Miller series resistance."""

__version__ = "0.1.0"
