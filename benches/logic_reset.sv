// ----------------------------------------------------------------------
// logic_reset.sv   outputs of stepfir_ctrl after reset
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_reset;

    localparam real HALF = 10.0;

    logic rst_n, sclk, cs_n, mosi;
    wire  miso, sign0, sign1, sign2;

    int unknown_outputs    = 0;
    int reset_value_errors = 0;
    int samples            = 0;

    stepfir_ctrl dut (.*);

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------
    function automatic bit known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    function automatic string name(input int index);
        case (index)
            0:       return "sign0";
            1:       return "sign1";
            2:       return "sign2";
            default: return "miso";
        endcase
    endfunction

    task automatic check(input string phase);
        logic [3:0] outputs;

        outputs = {miso, sign2, sign1, sign0};
        samples++;
        for (int i = 0; i < 4; i++) begin
            if (!known(outputs[i])) begin
                unknown_outputs++;
                $display("unknown: %s is %b at %0t, %s", name(i), outputs[i], $time, phase);
            end else if (i < 3 && outputs[i] !== 1'b0) begin
                reset_value_errors++;
                $display("not positive: %s at %0t, %s", name(i), $time, phase);
            end
        end
    endtask

    // ------------------------------------------------------------------
    // SPI master, mode 0
    // ------------------------------------------------------------------
    task automatic frame(input logic [7:0] data, output logic [7:0] read);
        cs_n = 1'b0;
        for (int i = 7; i >= 0; i--) begin
            mosi = data[i];
            #HALF read[i] = miso;
            sclk = 1'b1;
            #HALF sclk = 1'b0;
        end
        #HALF cs_n = 1'b1;
        #HALF;
    endtask

    // ------------------------------------------------------------------
    // One reset, inputs X and then at the given levels
    // ------------------------------------------------------------------
    task automatic episode(input logic [2:0] levels);
        logic [7:0] read;
        string      phase;

        phase = $sformatf("cs_n %b sclk %b mosi %b", levels[2], levels[1], levels[0]);

        {cs_n, sclk, mosi} = 3'bxxx;
        #1 rst_n = 1'b0;
        #(2 * HALF) check({"in reset, inputs X, then ", phase});

        {cs_n, sclk, mosi} = levels;
        #(2 * HALF) check({"in reset, ", phase});

        rst_n = 1'b1;
        repeat (4) #(2 * HALF) check({"released, ", phase});

        // idle bus
        cs_n = 1'b1;
        repeat (8) begin
            #HALF sclk = 1'b1;
            #HALF sclk = 1'b0;
            check({"sclk with cs_n high, ", phase});
        end

        // Read back in a frame that writes zeros, so the register must
        // still hold its reset value when the frame ends.
        frame(8'h00, read);
        for (int i = 0; i < 8; i++) begin
            if (!known(read[i])) begin
                unknown_outputs++;
                $display("unknown: miso bit %0d of the read-back is %b, %s", i, read[i], phase);
            end else if (read[i] !== 1'b0) begin
                reset_value_errors++;
                $display("not positive: read-back bit %0d, %s", i, phase);
            end
        end
        check({"after the read-back, ", phase});

        // Set every sign negative, so the next reset must clear them.
        // A frame that fails to load is judged by the logic bench, and
        // here it only leaves the next reset an easier start.
        frame(8'h07, read);
        if ({sign2, sign1, sign0} !== 3'b111)
            $display("note: a frame of 8'h07 left the signs at %b, %s", {sign2, sign1, sign0}, phase);
    endtask

    // ------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------
    // The first reset starts from the power-up state, which is X.
    initial begin
        $timeformat(-9, 1, " ns", 0);
        for (int levels = 0; levels < 8; levels++)
            episode(levels[2:0]);

        $display("checked 4 outputs at %0d points and 8 read-back bits in 8 resets", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_value_errors = %0d", reset_value_errors);
        $finish;
    end

endmodule
