* Ascrel stability bench at trim 15
* ---------------------------------------------------------------------------
* stability.sp   Loop gain of every feedback loop, trim 15
* ---------------------------------------------------------------------------
* The loops run in two decks, one per trim code, so that the two halves of
* the work run side by side: this one at trim 15, stability_trim0.sp at 0.

.param trim_level = 1
.include stability_loops.sp

.end
