# w l nf of each device of OTA2, with w the width of one finger
set ota2_sizes {
    sink {7.5 2 1} tail {15 2 1} input {12.5 1 1} cascode_n {6 1 1}
    mnr {1.2 1 1} mnrb {3 2 1} mncb {0.5 3 1} mnr3 {3 2 1}
    mpcb {1 2 1} cascode_p {15 1 1} load {11.25 1.5 2} mpr1 {4.5 1.5 1} mpb {9 1.5 1} mpr2 {4.5 1.5 1}
    reference_load {18 1.5 1} reference_cascode_p {12 1 1} reference_input {10 1 1}
    reference_tail {6 2 1} reference_cascode_n {4.8 1 1} reference_sink {6 2 1}
}
proc ota2_nmos {} { ota_nmos $::ota2_sizes }
proc ota2_pmos {} { ota_pmos $::ota2_sizes ibias2 }

set ota2_capacitors [ota_capacitors 12 8.5]
