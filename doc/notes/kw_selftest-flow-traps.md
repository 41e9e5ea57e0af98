# kw_selftest: traps met in the flow

The floorplan moved the core. With CORE_AREA starting at y = 20.16 um (48 tracks of 0.42 um), OpenROAD's floorplan gave IFP-0028 and snapped the lower left to y = 22.68 um: the core's edges fall on whole rows of 3.78 um from the die's origin. The core now starts at y = 22.68 um and the die is 147.42 um high, so the core keeps 27 rows and 20 um or more on every side.

signoff reads figures from stderr too. flow/run.sh first wrote its summary on stderr as `cells = 366 cell_area_um2 = 5998.4 wall_s = 84`, and `signoff sim` listed cells = 366 among the bench's figures. The summary is now worded without `name = number` (`flow: 366 cells, 5998.4 um2 without fillers, 81 s`), so stdout and stderr together hold only the three figures.
