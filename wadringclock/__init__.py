"""wadringclock measurement and modelling code."""
