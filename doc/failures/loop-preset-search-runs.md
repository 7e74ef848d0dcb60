# Loop preset search took six open-loop runs at ss and ff

## What was seen
The loop bench walks the bands at mid-window and then searches vctrl for the preset. Each search point is an open-loop run of the whole DLL to 1.525 ns, about 45 CPU-seconds. With the first search point always 60 mV from mid-window, ss and ff each needed six open-loop runs (walk included) before one point lay within a tenth of a quarter stage (`python3 benches/loop.py --corner ss` and `--corner ff`, schematic, 2.5 ps step). At ss the 60 mV point gave +268.6 ps, far off the -12.99 ps of mid-window, so the parabola through it landed 4.7 ps off and two refining runs followed.

## Cause
The first step ignored how far the error at mid-window lay from -T/32. At ss it was 5.2 ps away, which is about 10 mV at the line's gain there, and the fixed 60 mV step went deep into the bend at the slow end.

## Fix
The first step is the remaining error over a nominal 600 ps/V, held between 10 and 100 mV. The second point comes from the secant and later ones from the parabola through the three points nearest the target. At ss the search then took two runs after the walk (0.3225 V and 0.3196 V) and reached the same preset (0.3198 V, 0.05 % miss) and static error (0.112 ps). The line gain moved from 438.8 to 435.4 ps/V because the parabola now runs through closer points.
