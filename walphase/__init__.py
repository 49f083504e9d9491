"""walphase, an eight-phase DLL for a DRAM PHY on IHP SG13G2."""
