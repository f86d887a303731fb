* Ascrel stability bench at trim 0
* ---------------------------------------------------------------------------
* stability_trim0.sp   Loop gain of every feedback loop, trim 0
* ---------------------------------------------------------------------------
* Trim 0 is the slowest follower, where the common-mode loop has the least
* margin. The loops and their runs are those of stability.sp.

.param trim_level = 0
.include stability_loops.sp

.end
