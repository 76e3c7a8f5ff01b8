// dorbias: black-box view of the analog macro for a chip's netlist

module dorbias (
    inout  vdd,
    inout  vss,
    input  pd,
    input  trim4,
    input  trim3,
    input  trim2,
    input  trim1,
    input  trim0,
    output isnk0,
    output isnk1,
    output isnk2,
    output isnk3,
    output isrc0,
    output isrc1,
    inout  tap,
    input  tap_isnk0,
    input  tap_isnk1,
    input  tap_isnk2,
    input  tap_isnk3,
    input  tap_isrc0,
    input  tap_isrc1
);
endmodule
