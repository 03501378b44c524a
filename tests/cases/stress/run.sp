* stress case
.include KIT_MODELS
.include cells.spice
.include spice/top.spice
vdd vdd 0 1.8
xtop vdd a b vss top
vss vss 0 0
.control
tran 1n 10n
.endc
.end
