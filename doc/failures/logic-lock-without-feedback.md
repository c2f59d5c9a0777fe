# Lock declared with no feedback edges

A cold start in which the divider never divided raised band_fail and acq_fail as intended, and then asserted lock. The TDC samples only on a stop edge, so without feedback it held its initial code, which reads as zero error, and the lock detector counted those samples as good.

A sample now counts as good only when the synchronised cycle count shows no slip in that cycle and no difference since the baseline, and a slip counts as bad towards loss of lock, like a saturated sample. With no feedback the logic no longer locks, and a lost feedback drops lock after eight samples. The case calibration_without_feedback checks that lock is never asserted, and tb_lock_detect checks the slipped samples.
