# Design failures

Each note gives what failed, why, and what we changed.

## Pass device found no model
A single nfet_01v8_lvt instance of W/L 2000/0.5 stopped ngspice with "could not find a valid modelname". The kit bins the lvt model by total width, and its widest bin ends at 1.01 mm. The follower is now two instances of W/L 1000/0.5 with 100 fingers each, which is the same device.
