* namret_core: bias core, trim array and reference array (the drawn core)
.subckt namret_core vdd vss en enb trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 lvl0 lvl1 lvl2 lvl3 lvl4 pb ready vref
Xbias vdd vss en enb pb ready hold ra bmref
Xtrim ra vss trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 rtrim
Xarray vdd vss pb hold lvl0 lvl1 lvl2 lvl3 lvl4 vref refarray
.ends namret_core
