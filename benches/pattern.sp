bowlatch pattern: checkerboard and its inverse over all 32 words, TRIM = 0
.include ../spice/bowlatch.sp
.include ../build/benches/pattern_stimulus.sp
.include macro_probe.sp
.end
