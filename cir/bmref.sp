* bmref: beta-multiplier current reference, about 0.35 uA a branch at tt
.subckt bmref vdd vss en enb pb ready hold ra

* cascoded 1:1 PMOS mirror
XM1 pb pb vdd vdd sg13_hv_pmos w=4u l=4u ng=2          $ long for matching, two fingers for the centroid
XM3 pc pc pb vdd sg13_hv_pmos w=4u l=2u ng=1           $ cascode diode, keeps M8's drain off VDD swings
XM2 cb pb vdd vdd sg13_hv_pmos w=4u l=4u ng=2          $ matched to M1
XM4 ng pc cb vdd sg13_hv_pmos w=4u l=2u ng=1           $ matched to M3

* NMOS pair, K = 4
XM7 ng ng vss vss sg13_hv_nmos w=2u l=4.2u ng=1        $ strong inversion, so the current goes near 1/R^2 and the trim keeps its range, L puts the codes mid-range
XM8A pc ng ra vss sg13_hv_nmos w=2u l=4.2u ng=1        $ four copies of M7 in parallel
XM8B pc ng ra vss sg13_hv_nmos w=2u l=4.2u ng=1
XM8C pc ng ra vss sg13_hv_nmos w=2u l=4.2u ng=1
XM8D pc ng ra vss sg13_hv_nmos w=2u l=4.2u ng=1

* kill switch
XM25A pb en vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1    $ small, only holds gates
XM25B pc en vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1    $ small, only holds gates
XM25C ng enb vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1   $ small, only holds gates

* running sense: PMOS copy against a quarter NMOS copy
XM26 ready pb vdd vdd sg13_hv_pmos w=4u l=4u ng=2      $ copy of the branch current
XM27 ready ng vss vss sg13_hv_nmos w=0.5u l=8.4u ng=1   $ an eighth of M7, so READY is high at any running current
XM28 ready enb vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 $ holds READY low in OFF
XM29 readyb ready vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 $ small inverter, READY sits at a rail once settled
XM30 readyb ready vss vss sg13_hv_nmos w=0.5u l=1u ng=1
XM34 ready readyb vss vss sg13_hv_nmos w=0.3u l=50u ng=1 $ holds READY low from power-up, weak so the injected loop overpowers it

* VREF clamp release, slow so the array sees PB only once the loop has settled
XM35 hold ready vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1   $ holds the clamp on until READY
XM36 hold ready vss vss sg13_hv_nmos w=0.3u l=50u ng=1    $ weak, sets the release delay with XM37
XM37 vss hold vss vss sg13_hv_nmos w=5u l=5u ng=1         $ gate capacitor of the delay

* start-up injector, gated by EN so that it is dead in OFF
XM31 pc readyb inj vss sg13_hv_nmos w=0.5u l=2u ng=1   $ pulls the cascode gate down until READY rises, weak to limit the kick
XM32 inj en vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1    $ EN gate, opens the injector in OFF

.ends bmref
