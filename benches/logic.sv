// ----------------------------------------------------------------------
// logic.sv   tap-sign register around the model, self-checking
// ----------------------------------------------------------------------

`timescale 1ps / 1fs

module logic_tb;

    localparam real FS        = 1.2e9;
    localparam int  STEPS     = 32;
    localparam real SCLK_HALF = 10000.0;    // 50 MHz
    localparam int  SETTLE    = 240;        // samples after a sign change
    localparam int  WINDOW    = 480;        // samples a measurement, whole periods of fs/48
    localparam real GAIN_DB   = 1.0;        // fs/4 gain against |H| of the set
    localparam real DEPTH_DB  = 25.0;       // notch below the fs/4 output
    localparam real PI        = 3.14159265358979;

    logic rst_n = 1'b0;
    logic sclk  = 1'b0;
    logic cs_n  = 1'b1;
    logic mosi  = 1'b0;
    logic miso;
    logic sign0, sign1, sign2;
    logic clk   = 1'b0;
    logic din   = 1'b0;
    real  rf, drv0, drv1, drv2;
    int   count;

    stepfir_ctrl ctrl (
        .rst_n(rst_n), .sclk(sclk), .cs_n(cs_n), .mosi(mosi), .miso(miso),
        .sign0(sign0), .sign1(sign1), .sign2(sign2));

    stepfir_model #(.FS(FS), .STEPS(STEPS)) model (
        .clk(clk), .din(din), .sign0(sign0), .sign1(sign1), .sign2(sign2),
        .rf(rf), .drv0(drv0), .drv1(drv1), .drv2(drv2), .count(count));

    int failures = 0;

    // ------------------------------------------------------------------
    // Sample clock and pattern
    // ------------------------------------------------------------------
    // din is 1 where cos(2 pi f n / fs + pi / 96) is positive, so no
    // sample of a pattern at a multiple of fs/48 sits on a zero.
    real    pattern_ratio = 0.25;
    longint sample = 0;

    always begin
        #(0.5e12 / FS) clk = 1'b1;
        #(0.5e12 / FS) clk = 1'b0;
        sample++;
        din = $cos(2.0 * PI * pattern_ratio * sample + PI / 96.0) > 0.0;
    end

    task automatic wait_samples(input int samples);
        repeat (samples) @(negedge clk);
    endtask

    // ------------------------------------------------------------------
    // Tone at the output
    // ------------------------------------------------------------------
    bit  measuring = 0;
    real sum_cos, sum_sin;
    int  points;

    always @(count) if (measuring) begin
        real phase;
        phase    = 2.0 * PI * pattern_ratio * count / STEPS;
        sum_cos += rf * $cos(phase);
        sum_sin += rf * $sin(phase);
        points++;
    end

    // output power at the pattern's own frequency, in dB of 1 V peak
    task automatic measure(input real ratio, output real level_db);
        real amplitude;
        pattern_ratio = ratio;
        wait_samples(SETTLE);
        sum_cos   = 0.0;
        sum_sin   = 0.0;
        points    = 0;
        measuring = 1;
        wait_samples(WINDOW);
        measuring = 0;
        amplitude = 2.0 * $sqrt(sum_cos * sum_cos + sum_sin * sum_sin) / points;
        level_db  = 20.0 * $log10(amplitude + 1e-30);
    endtask

    // ------------------------------------------------------------------
    // SPI master, mode 0
    // ------------------------------------------------------------------
    task automatic frame(input logic [7:0] data, output logic [7:0] readback);
        cs_n = 1'b0;
        #(SCLK_HALF);
        for (int bit_index = 7; bit_index >= 0; bit_index--) begin
            mosi = data[bit_index];
            #(SCLK_HALF) sclk = 1'b1;
            readback[bit_index] = miso;
            #(SCLK_HALF) sclk = 1'b0;
        end
        #(SCLK_HALF) cs_n = 1'b1;
        #(SCLK_HALF);
    endtask

    // ------------------------------------------------------------------
    // Response that a sign set should give
    // ------------------------------------------------------------------
    // signs[k] high makes tap k negative; H = s0 + s1 w + s2 w^2, w = z^-8
    function automatic real gain(input logic [2:0] signs, input real ratio);
        real theta = 2.0 * PI * 8.0 * ratio;
        real re = 0.0, im = 0.0;
        for (int k = 0; k < 3; k++) begin
            real s = signs[k] ? -1.0 : 1.0;
            re += s * $cos(k * theta);
            im -= s * $sin(k * theta);
        end
        return $sqrt(re * re + im * im);
    endfunction

    task automatic check(input bit pass, input string what);
        if (!pass) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------
    initial begin
        real reference_db, level_db, expected_db;
        logic [7:0] readback;

        #(5 * SCLK_HALF) rst_n = 1'b1;

        // after reset every tap is positive, so fs/4 has the full gain of 3
        measure(0.25, reference_db);
        check(sign0 === 1'b0 && sign1 === 1'b0 && sign2 === 1'b0, "signs after reset are not all positive");
        frame(8'h00, readback);
        check(readback === 8'h00, $sformatf("read-back after reset is %b", readback));
        measure(0.25, level_db);
        check((level_db - reference_db) < 0.1 && (reference_db - level_db) < 0.1,
              $sformatf("fs/4 after reset %.2f dB from the written all-positive set", reference_db - level_db));

        for (int set = 0; set < 8; set++) begin
            logic [2:0] signs;
            signs = set[2:0];
            frame({5'b00000, signs}, readback);
            frame({5'b00000, signs}, readback);
            check(readback[2:0] === signs && readback[7:3] === 5'b0,
                  $sformatf("set %b read back as %b", signs, readback));
            check({sign2, sign1, sign0} === signs, $sformatf("set %b drives the pins as %b", signs,
                  {sign2, sign1, sign0}));

            // fs/4 gain against the all-positive set
            measure(0.25, level_db);
            expected_db = 20.0 * $log10(gain(signs, 0.25) / 3.0);
            $display("set %b: fs/4 at %.2f dB, %.2f dB expected", signs, level_db - reference_db, expected_db);
            check((level_db - reference_db - expected_db) < GAIN_DB && (expected_db - level_db + reference_db) < GAIN_DB,
                  $sformatf("set %b: fs/4 gain %.2f dB, expected %.2f dB", signs, level_db - reference_db, expected_db));

            // every zero of the set on the fs/48 grid below fs/2
            for (int k = 1; k < 24; k++) begin
                real ratio;
                ratio = k / 48.0;
                if (gain(signs, ratio) > 1e-6) continue;
                measure(ratio, level_db);
                $display("set %b: notch at %0d MHz, %.1f dB below fs/4", signs, 25 * k, reference_db - level_db);
                check(reference_db - level_db >= DEPTH_DB,
                      $sformatf("set %b: notch at %0d MHz only %.1f dB deep", signs, 25 * k, reference_db - level_db));
            end
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
