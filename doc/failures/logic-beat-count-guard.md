# Helper steered just outside its window

**Seen.** dr7_steer_from_0ppm (Icarus, first bench run) ended with the helper at 570 ppm (true N_b 1,755), and startup_calibrates_at_product_m on both simulators ended at 1,213 ppm. STEER then accepted any count inside 841 to 1,659.

**Cause.** One N_b count holds the helper's accumulated jitter over a whole beat, which the model puts at 2 to 3 % rms (18 to 53 counts). A guard of one clk_cal cycle (8 counts) covers only the window quantisation. The model's own controller ran into the same thing.

**Fix.** STEER now stops only on a count inside 902 to 1,528 (8 % inside each end), while tracking in LOCKED moves the helper only when the count leaves 833 to 1,667. The span left is 455 ppm wide, more than one code step of at most 250 ppm. Both cases pass in the following runs. Where the characterised helper is noisier than 4 ps over 100 ns, the guard has to grow with it.
