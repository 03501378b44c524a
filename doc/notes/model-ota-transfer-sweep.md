# DC sweep of the OTA deck took nine minutes

The OTA's output current against its input was first swept inside the OTA deck, which holds four OTAs with their loads and DC paths. Every point of the sweep needed ngspice's dynamic gmin stepping, and the 483 points took 9.5 minutes at ss_hot, which would have made the model bench the longest in CI.

The sweep now runs in a deck of its own with one OTA, its bias and the output held by a source, in 10 mV steps over the 0.7 V where the current changes. It takes about 7 s, and the OTA deck stays at about 25 s.
