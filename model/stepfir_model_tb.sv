// ----------------------------------------------------------------------
// stepfir_model_tb.sv   stream runner of the real-number model
// ----------------------------------------------------------------------

`timescale 1ps / 1fs

// +stream=FILE   one bit a line
// +record=FILE   output, one line a point
// +signs=SSS     sign2 sign1 sign0, 1 for a negative tap (default 000)
// +points=N      points a sample, each the mean of its steps (default 4)
// +lead=N        samples run before recording starts (default 0)
// +drivers       add the three driver outputs to each line
module stepfir_model_tb;

    localparam real FS    = 1.2e9;
    localparam int  STEPS = 32;

    logic clk = 1'b0;
    logic din = 1'b0;
    logic [2:0] signs = 3'b000;
    real  rf, drv0, drv1, drv2;
    int   count;

    stepfir_model #(.FS(FS), .STEPS(STEPS)) model (
        .clk(clk), .din(din), .sign0(signs[0]), .sign1(signs[1]), .sign2(signs[2]),
        .rf(rf), .drv0(drv0), .drv1(drv1), .drv2(drv2), .count(count));

    bit   bits [$];
    int   points, lead, every, record;
    bit   drivers;
    real  sum [4];
    int   summed;
    longint recorded;

    // ------------------------------------------------------------------
    // Stream and options
    // ------------------------------------------------------------------
    initial begin
        string path, text;
        int    fd, value, line_number;
        if (!$value$plusargs("stream=%s", path)) $fatal(1, "stepfir_model_tb: no +stream=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "stepfir_model_tb: cannot open stream '%s'", path);
        line_number = 0;
        while ($fgets(text, fd) > 0) begin
            line_number++;
            if ($sscanf(text, "%d", value) != 1 || (value != 0 && value != 1))
                $fatal(1, "stepfir_model_tb: %s:%0d: not a bit", path, line_number);
            bits.push_back(value[0]);
        end
        $fclose(fd);
        if (bits.size() == 0) $fatal(1, "stepfir_model_tb: %s holds no bits", path);

        if (!$value$plusargs("points=%d", points)) points = 4;
        if (points < 1 || STEPS % points != 0) $fatal(1, "stepfir_model_tb: points must divide %0d", STEPS);
        every = STEPS / points;
        if (!$value$plusargs("lead=%d", lead)) lead = 0;
        if (lead < 0 || lead >= bits.size()) $fatal(1, "stepfir_model_tb: lead outside the stream");
        if ($value$plusargs("signs=%b", signs)) ;
        drivers = $test$plusargs("drivers");
        if (!$value$plusargs("record=%s", path)) $fatal(1, "stepfir_model_tb: no +record=FILE");
        record = $fopen(path, "w");
        if (record == 0) $fatal(1, "stepfir_model_tb: cannot write '%s'", path);
    end

    // ------------------------------------------------------------------
    // Clock and data
    // ------------------------------------------------------------------
    initial begin
        #1;
        for (int index = 0; index < bits.size(); index++) begin
            din = bits[index];
            #(0.5e12 / FS) clk = 1'b1;
            #(0.5e12 / FS) clk = 1'b0;
        end
        // the last sample's steps are presented within its period
        #(1e12 / FS);
        $fclose(record);
        if (recorded != longint'(bits.size() - lead) * points)
            $fatal(1, "stepfir_model_tb: recorded %0d points of %0d", recorded, (bits.size() - lead) * points);
        $finish;
    end

    // ------------------------------------------------------------------
    // Record
    // ------------------------------------------------------------------
    always @(count) begin
        if (count > lead * STEPS) begin
            sum[0] += rf;
            sum[1] += drv0;
            sum[2] += drv1;
            sum[3] += drv2;
            summed++;
            if (summed == every) begin
                if (drivers)
                    $fwrite(record, "%.9e %.9e %.9e %.9e\n", sum[0] / every, sum[1] / every,
                            sum[2] / every, sum[3] / every);
                else
                    $fwrite(record, "%.9e\n", sum[0] / every);
                recorded++;
                summed = 0;
                for (int k = 0; k < 4; k++) sum[k] = 0.0;
            end
        end
    end

endmodule
