# Flow figure cases

The clean cases are the reports of one `bash flow/run.sh` on 2026-12-25: the detailed router's
metrics (`route_clean.json`), KLayout's DRC database cut to its first two rule categories
(`drc_clean.lyrdb`), and the timing logs of the slow and fast corners. The other cases are edits
of these.

| Case | Edit |
|---|---|
| route_dirty.json | 3 routing DRC errors, and antenna nets 0 then 1 in the router's two counts |
| route_dirty_swapped.json | as route_dirty.json with the two antenna counts in the other order |
| route_no_drc.json | the routing DRC count removed |
| route_garbled.json | cut after 300 characters |
| drc_two.lyrdb | two markers added |
| drc_no_items.lyrdb | the items section removed |
| drc_garbled.lyrdb | cut in half |
| timing_untimed.log | check_setup reports two unconstrained outputs |
| timing_infinite.log | the worst setup slack reads INF |
| timing_no_hold.log | the worst hold slack line removed |
| timing_no_check.log | the check_setup section's first marker removed |
