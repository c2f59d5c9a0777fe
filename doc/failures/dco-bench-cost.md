# DCO bench: copies side by side and coarse time steps

The first reworked bench put 16 DCO copies in one deck, as before. One deck of 16 copies took about 4 CPU-minutes at tt, because every copy's edges cut the common time step, so the cost grew with the square of the copies. The bench now runs one copy and changes the code between runs inside one ngspice session, so the models are read once.

A time step of 50 steps a cycle was also not enough. At coarse 0 (412 MHz) and a 40 ps step the ring's frequency wandered by 7e-4 from window to window, because the splitter's edges are as fast there as in the top bands. At ff, 13 ps steps with the default truncation tolerance made the period beat by up to 4e-4 from cycle to cycle, and 15 ps steps by 1e-3 even with trtol=2. The bench now runs with trtol=2 (which was also the cheaper setting), 50 steps a cycle and at most 12 ps for the band edges, and at most 10 ps for the three fine-step probes, where a single code at ff still beat by 2e-4 at 12 ps.

Within 3 CPU-minutes a run cannot wait for every start to die away. A reading taken 7 ns after the start can still sit about one fine step high at tt, so the band edges are held to one fine step and the fine-step probes, which run for 14 ns, to a fifth of one.
