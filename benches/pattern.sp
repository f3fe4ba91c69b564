bowlatch pattern: checkerboard and its inverse over all 32 words, TRIM = 0
.include ../spice/bowlatch.sp
.include ../build/benches/pattern_stimulus.sp
* At 1.2 V and above the code-0 splits stay within 2.5% of reltol 1e-4 at 5e-4. At 0.9 V the
* slow tracking chain moves them by 4% at 3e-4 and by under 2% at 2e-4, so that supply takes 2e-4.
.csparam access_reltol={vdd > 1 ? 5e-4 : 2e-4}
.include macro_probe.sp
.end
