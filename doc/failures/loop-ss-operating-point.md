# Transistor loop deck without an operating point at ss

In the CI run of commit 10c7966 the ten-cycle transistor run at ss had used over 57 CPU-minutes when it was stopped, against 650 s at tt and 760 s at ff, and `make loop CORNER=ss` had used 80 CPU-minutes with no result. A copy of the ss deck run to 20 ns had not finished in 10 minutes. Its log showed why: with one ring node held at 0 V by the deck's `.ic`, dynamic and true gmin stepping and source stepping all failed at ss (a singular matrix at the output buffer's self-biased input node `xtop.xout.ai`), and ngspice fell back to its transient operating point, which ran on and on. At tt and ff true gmin stepping had found the point.

Cause: the held-low ring node is a hard start for Newton at ss (1.71 V, 105 °C, high passives). Dropping the ring's `.ic` failed the same way, and nodesets on the output buffer's self-biased nodes moved the failure to the splitter.

Fix: the deck holds the ring node at the supply instead. With that one change the operating point converged at ss by dynamic gmin stepping, and at tt and ff by true gmin stepping, in copies of the three corners' decks from the same run; the ring still starts at once when the hold is released. The feedback divider's input stays held low, and the divider has no `.ic`.
