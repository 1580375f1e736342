"""zest-sizer: specification in, sized and signed-off analog blocks out (IHP SG13G2)."""

__version__ = "0.1.0"
