// trng_search_cosim: trng_search with one input vector and one output vector, for ngspice
// d_cosim through a Verilator library built by vlnggen (vlnggen lists ports in its own order,
// so the block's ports are packed here into one vector each way).
//
//   din[0]      CLK          dout[3:0]    UPA[3:0]
//   din[1]      RST_N        dout[7:4]    DNA[3:0]
//   din[2]      BIT          dout[11:8]   UPB[3:0]
//   din[5:3]    WIN[2:0]     dout[15:12]  DNB[3:0]
//   din[6]      OVR_EN       dout[22:16]  F[6:0]       (= CODE[6:0])
//   din[11:7]   OVR_C[4:0]   dout[23]     DONE
//   din[18:12]  OVR_F[6:0]   dout[24]     READY
//                            dout[29:25]  CODE[11:7]   (coarse code c)
//
//   din  = {OVR_F[6:0], OVR_C[4:0], OVR_EN, WIN[2:0], BIT, RST_N, CLK}
//   dout = {CODE[11:7], READY, DONE, F[6:0], DNB[3:0], UPB[3:0], DNA[3:0], UPA[3:0]}
//   CODE = {dout[29:25], dout[22:16]}
//
// Why dout is 30 bits and not 37 with the whole of CODE: ngspice 45's Verilator shim
// (verilator_shim.cpp) tests each output bit with the int expression (1 << i), so in a vector
// wider than 31 bits bit i >= 32 reads bit i - 32 and bit 31 reads the OR of bits 31 and up.
// A 37-bit dout was built and simulated: the smoke deck read c = 16 where the enables showed
// c = 11. So no vector here is wider than 31 bits. CODE[6:0] is F by construction (trng_search
// assigns both from the same register), so only CODE[11:7] is carried; a deck rebuilds CODE
// from dout[29:25] and dout[22:16].
//
// Order on the d_cosim instance line: the shim maps the first digital node of each list to the
// vector's MOST significant bit. So the input list is din[18] .. din[0] (OVR_F[6] first, CLK
// last) and the output list is dout[29] .. dout[0] (CODE[11] first, UPA[0] last).

module trng_search_cosim (
    input  logic [18:0] din,
    output logic [29:0] dout
);
    /* verilator lint_off UNUSEDSIGNAL */
    logic [11:0] code;   // CODE[6:0] equals F, which dout carries already
    /* verilator lint_on UNUSEDSIGNAL */

    trng_search u_search (
        .CLK    (din[0]),
        .RST_N  (din[1]),
        .BIT    (din[2]),
        .WIN    (din[5:3]),
        .OVR_EN (din[6]),
        .OVR_C  (din[11:7]),
        .OVR_F  (din[18:12]),
        .UPA    (dout[3:0]),
        .DNA    (dout[7:4]),
        .UPB    (dout[11:8]),
        .DNB    (dout[15:12]),
        .F      (dout[22:16]),
        .DONE   (dout[23]),
        .READY  (dout[24]),
        .CODE   (code)
    );

    assign dout[29:25] = code[11:7];
endmodule
