# TDC line too slow with minimum inverters

The first delay line used inverters of 0.42/1.0 µm. At tt the code stepped about every 42 ps, well above the 30 ps target, because the sampler's input gates and the wire estimate were a large part of each stage's load.

The line inverters were widened to 1.0/2.0 µm, so the fixed flop load is a smaller share of the stage load. The LSB at tt dropped to 36 ps, which is still above the target.
