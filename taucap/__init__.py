"""Layout primitives and the sampling front end of the taucap SAR converter, on IHP SG13G2."""
