# w l nf of each device of OTA1, with w the width of one finger
set ota1_sizes {
    sink {30 4 1} tail {30 2 1} input {25 1 2} cascode_n {12 1 1}
    mnr {2.4 1 1} mnrb {11.85 4 1} mncb {1 3 1} mnr3 {6 2 1}
    mpcb {2 2 1} cascode_p {30 1 1} load {30 3 3} mpr1 {18 3 1} mpb {18 3 1} mpr2 {18 3 1}
}
proc ota1_nmos {} { ota_nmos $::ota1_sizes }
proc ota1_pmos {} { ota_pmos $::ota1_sizes ibias1 }

set ota1_capacitors [ota_capacitors 25 8.5]
