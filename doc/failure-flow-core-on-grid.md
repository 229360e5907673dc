# The logic's first floorplan left the core under 100 um

The first run of the stock flow on the correction logic set the core from 20 um to 120 um on each axis. The floorplan moves the core's corner up onto the site and row grid, which left the core 99.84 um wide, under the 100 um that the kit's power ring needs. flow/config.mk now starts the core on the grid at (20.16, 22.68) um and ends it at 125 um in a 145 um die, which gives a core of 104.6 x 102.1 um at least 20 um inside the die on every side.
