// ----------------------------------------------------------------------
// stepfir_ctrl.sv   SPI register of the three tap signs
// ----------------------------------------------------------------------

module stepfir_ctrl (
    input  logic rst_n,
    input  logic sclk,
    input  logic cs_n,
    input  logic mosi,
    output logic miso,
    output logic sign0,
    output logic sign1,
    output logic sign2
);

    logic       clear;
    logic [3:0] count;
    logic [1:0] shift;
    logic [2:0] signs;
    logic       out_bit;

    // The bit count and miso are cleared by reset too, so that miso is
    // known while cs_n is still undriven.
    assign clear = cs_n | ~rst_n;

    // ------------------------------------------------------------------
    // Rising sclk: count, shift and load
    // ------------------------------------------------------------------
    // count stops at 8, so later bits of a frame are ignored
    always_ff @(posedge sclk or posedge clear)
        if (clear)
            count <= 4'd0;
        else if (count != 4'd8)
            count <= count + 4'd1;

    // last two bits before the eighth
    always_ff @(posedge sclk)
        shift <= {shift[0], mosi};

    always_ff @(posedge sclk or negedge rst_n)
        if (!rst_n)
            signs <= 3'b000;
        else if (count == 4'd7)
            signs <= {shift, mosi};

    // ------------------------------------------------------------------
    // Falling sclk: read-back
    // ------------------------------------------------------------------
    // Bit 7 (always 0) is shown from the fall of cs_n. After the k-th
    // rising edge, bit 7 - k of {5'b0, sign2, sign1, sign0} follows.
    always_ff @(negedge sclk or posedge clear)
        if (clear)
            out_bit <= 1'b0;
        else
            case (count)
                4'd5:    out_bit <= signs[2];
                4'd6:    out_bit <= signs[1];
                4'd7:    out_bit <= signs[0];
                default: out_bit <= 1'b0;
            endcase

    assign miso  = out_bit;
    assign sign0 = signs[0];
    assign sign1 = signs[1];
    assign sign2 = signs[2];

endmodule
