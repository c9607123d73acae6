# Fit: regulator start in the ring runs

The first band runs of the fit (tt, schematic, run folder `build/fit/dev_tt`) started the loaded ring from one held phase with no help for the regulator. vreg rose or fell by about 10 mV over the first 30 ns and was still 3 mV off after 250 ns, so each band read up to 1.7% away from its settled frequency, and the band fit missed its own bands by 2700 ppm.

Two causes were found. The held top draws a different load from vreg than the running one, and most of the difference sits in the output buffers' input stages, which run from vreg but lie outside the ring's own supply pin. A sink sized on the ring's current alone therefore left a 0.3 mA step at release. vreg also recovers with time constants of some hundred nanoseconds, far longer than a run can afford.

The fit now reads the regulator's whole load (a 0 V source at the regulator's output) in a first 4 ns run, and a sink switched off within 20 ps makes up the difference between the held and the running load at the operating point. The start step fell to 0.3 mV. Each cycle is also referred to the regulator's operating point at the ring's load along a supply gain fitted to the run. The band fit then met its own bands within 300 ppm and the held-out bands within 1050 ppm (same folder).
