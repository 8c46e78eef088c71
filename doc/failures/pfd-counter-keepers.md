# PFD counter stuck at mid-level

The first missing-reference counter never asserted hold. Its weak keepers (L = 1 um, later 2 um) fought the series pMOS that arm each stage, and the arming node of the second stage settled near 0.5 V at ff. The nMOS half of every arming-node keeper now sits in series with a device clocked by the stage's own clock, so it holds only while the clock is high and never opposes arming. Hold then rose on the third fb edge without a reference edge at tt, ss and ff (schematic, development run pump/p3). The keepers of the first two stages were later shortened to 1 um, as the note on the late hold describes.
