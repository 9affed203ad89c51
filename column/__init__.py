"""abode-column measurement code: decimation, ramp error, noise estimate and loop gains.

Modules (each states its equations in its docstring):
  decimate  the ideal loop, the DAC levels, the CoI2 decimation and the residue identity
  ramp      gain and offset fit of a DC ramp, rms and peak error after correction
  noise     ngspice .noise records, integration, flicker fit, decimation scaling
  gains     choice of c1, c2, k1, k2 and their cap_cmim units (writes column/gains.toml)
"""
