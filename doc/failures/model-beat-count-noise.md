# Helper steered to 595 ppm, just outside its window

**Seen.** In the model, with the controller twin accepting the first beat count
inside 833 to 1,667, start-up at 4 GHz (placeholder parameters, seed 4,
tests/test_model_controller.py::test_start_up_at_4ghz_calibrates) ended with the
helper 595 ppm above the reference, below the 600 ppm the specification holds it
to. An 8-count guard at each end did not change the result.

**Cause.** One beat count holds the helper's accumulated jitter over a whole
beat. At 4 ps over 100 ns and 600 ppm the beat lasts 417 ns, so the helper
wanders about 8 ps, while one count is only 0.15 ps. Sixty counts on the plant
gave a spread of 3.2 % rms at 600 ppm, 2.9 % at 900 ppm and 2.2 % at 1,200 ppm
(about 53, 32 and 18 counts). The clk_cal quantisation of 8 counts is small
beside that.

**Fix.** Steering now stops only on a count between 900 and 1,533, which is 8 %
inside each end of the window, and tracking in LOCKED steps only on a count
outside 833 to 1,667. The usable span is still 460 ppm wide, so one code step
(at most 250 ppm) can't jump over it. The same guard is needed in brume_ctrl,
which at the time of this note stops 8 counts inside the window. Where the
characterised helper is noisier than 4 ps over 100 ns, the guard must grow with
it.

**Now.** Steering stops on 867 to 1,146 in the RTL and the twin alike. The characterised tt helper carries 41.6 ps over 100 ns, ten times the figure above, and no guard inside the window covers that spread (see the note "STEER let go at 223 ppm on the characterised helper").
