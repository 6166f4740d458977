// ----------------------------------------------------------------------
// stepfir_model.sv   real-number model of the stepfir chain
// ----------------------------------------------------------------------

`timescale 1ps / 1fs

// Each rising clk takes one din bit. The model then solves the combiner
// over the sample period that this edge starts, in STEPS trapezoidal
// steps, and presents the results one step apart in simulated time.
module stepfir_model #(
    parameter real FS    = 1.2e9,
    parameter int  STEPS = 32
) (
    input  logic clk,
    input  logic din,
    input  logic sign0,
    input  logic sign1,
    input  logic sign2,
    output real  rf,        // rf_p - rf_n (V)
    output real  drv0,      // d_p0 - d_n0 (V)
    output real  drv1,
    output real  drv2,
    output int   count      // steps presented so far
);

    localparam int SIDES = 6;               // p0 p1 p2 n0 n1 n2
    localparam int N     = 26;              // 13 states a side
    localparam int D     = 0;               // driver nodes, C1 and drain
    localparam int L     = 3;               // coil terminals, DC block and pad
    localparam int RF    = 6;               // summing node
    localparam int I     = 7;               // coil currents
    localparam int SN    = 10;              // snubber nodes, across each DC block

    // ------------------------------------------------------------------
    // Parameters from the fit file
    // ------------------------------------------------------------------
    real vdrv, r_up, r_dn, i_up, i_dn, c_out, c1, cb, r_snub, c_snub, c2;
    real t_up_p, t_dn_p, t_up_n, t_dn_n, ramp_up, ramp_dn;
    real l_coil, r_coil, c_pad_l, c_pad_rf, c_pad_sn, r_bleed, r_load;

    localparam int KEYS = 24;
    string key_name [KEYS] = '{"vdrv", "r_up", "r_dn", "i_up", "i_dn", "c_out", "c1", "cb", "r_snub", "c_snub", "c2",
                               "t_up_p", "t_dn_p", "t_up_n", "t_dn_n", "ramp_up", "ramp_dn",
                               "l_coil", "r_coil", "c_pad_l", "c_pad_rf", "c_pad_sn", "r_bleed", "r_load"};

    task automatic read_fit(input string path);
        int    fd, got, line_number, found;
        bit    seen [KEYS];
        real   value [KEYS];
        real   number;
        string line, name;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "stepfir_model: cannot open fit file '%s'", path);
        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
            got = $sscanf(line, "%s %f", name, number);
            if (got != 2) $fatal(1, "stepfir_model: %s:%0d: unreadable line '%s'", path, line_number, line);
            found = -1;
            for (int k = 0; k < KEYS; k++) if (key_name[k] == name) found = k;
            if (found < 0) $fatal(1, "stepfir_model: %s:%0d: unknown key '%s'", path, line_number, name);
            if (number != number) $fatal(1, "stepfir_model: %s:%0d: %s is not a number", path, line_number, name);
            seen[found]  = 1;
            value[found] = number;
        end
        $fclose(fd);
        for (int k = 0; k < KEYS; k++) begin
            if (!seen[k]) $fatal(1, "stepfir_model: %s has no %s", path, key_name[k]);
            if (value[k] <= 0.0) $fatal(1, "stepfir_model: %s must be positive in %s", key_name[k], path);
            case (key_name[k])
                "vdrv":     vdrv     = value[k];
                "r_up":     r_up     = value[k];
                "r_dn":     r_dn     = value[k];
                "i_up":     i_up     = value[k];
                "i_dn":     i_dn     = value[k];
                "c_out":    c_out    = value[k];
                "c1":       c1       = value[k];
                "cb":       cb       = value[k];
                "r_snub":   r_snub   = value[k];
                "c_snub":   c_snub   = value[k];
                "c2":       c2       = value[k];
                "t_up_p":   t_up_p   = value[k];
                "t_dn_p":   t_dn_p   = value[k];
                "t_up_n":   t_up_n   = value[k];
                "t_dn_n":   t_dn_n   = value[k];
                "ramp_up":  ramp_up  = value[k];
                "ramp_dn":  ramp_dn  = value[k];
                "l_coil":   l_coil   = value[k];
                "r_coil":   r_coil   = value[k];
                "c_pad_l":  c_pad_l  = value[k];
                "c_pad_rf": c_pad_rf = value[k];
                "c_pad_sn": c_pad_sn = value[k];
                "r_bleed":  r_bleed  = value[k];
                "r_load":   r_load   = value[k];
                default:    $fatal(1, "stepfir_model: key %s has no parameter", key_name[k]);
            endcase
        end
    endtask

    // ------------------------------------------------------------------
    // Combiner as E dx/dt = A x + b
    // ------------------------------------------------------------------
    // Per side: v(d0..d2), v(l0..l2), v(rf), i(coil0..coil2), the coil
    // current flowing from l to rf. The load joins the two sides.
    real e [N][N];
    real a0 [N][N];
    real g_up, g_dn, period, step;

    function automatic int at(input int side, input int offset);
        return side * 13 + offset;
    endfunction

    task automatic build();
        for (int r = 0; r < N; r++)
            for (int c = 0; c < N; c++) begin
                e[r][c]  = 0.0;
                a0[r][c] = 0.0;
            end
        for (int side = 0; side < 2; side++) begin
            int rf_node = at(side, RF);
            for (int k = 0; k < 3; k++) begin
                int d_node = at(side, D + k);
                int l_node = at(side, L + k);
                int coil   = at(side, I + k);
                int sn_node = at(side, SN + k);

                // C1 and the drain, DC block, coil pad
                e[d_node][d_node] += c1 + c_out + cb;
                e[l_node][l_node] += cb + c_pad_l;
                e[d_node][l_node] -= cb;
                e[l_node][d_node] -= cb;

                // snubber across the DC block: r_snub from the driver
                // node to its own node, c_snub from there to the coil pin
                e[sn_node][sn_node] += c_snub + c_pad_sn;
                e[l_node][l_node]   += c_snub;
                e[sn_node][l_node]  -= c_snub;
                e[l_node][sn_node]  -= c_snub;
                a0[d_node][d_node]   -= 1.0 / r_snub;
                a0[sn_node][sn_node] -= 1.0 / r_snub;
                a0[d_node][sn_node]  += 1.0 / r_snub;
                a0[sn_node][d_node]  += 1.0 / r_snub;

                // coil: L di/dt = v(l) - v(rf) - R i
                e[coil][coil]     = l_coil;
                a0[coil][l_node]  = 1.0;
                a0[coil][rf_node] = -1.0;
                a0[coil][coil]    = -r_coil;
                a0[l_node][coil]  = -1.0;
                a0[rf_node][coil] = 1.0;
            end

            // C2 and pad, bleed, load
            e[rf_node][rf_node]  += c2 + c_pad_rf;
            a0[rf_node][rf_node] -= 1.0 / r_bleed + 1.0 / r_load;
            a0[rf_node][at(1 - side, RF)] += 1.0 / r_load;
        end
    endtask

    // ------------------------------------------------------------------
    // Switches
    // ------------------------------------------------------------------
    // A side blends from its pull-down (g_dn to ground) to its pull-up
    // (g_up to vdrv) along a linear ramp, centred on the fitted crossing.
    typedef struct {
        real start;
        bit  level;
    } edge_t;

    edge_t queue [SIDES][$];
    real   ramp_start [SIDES];
    bit    from_level [SIDES];
    bit    to_level   [SIDES];
    bit    last_bit   [SIDES];

    // integral over [0, t] of the ramp clamped to 0..1
    function automatic real ramp_area(input real t, input real ramp);
        if (t <= 0.0) return 0.0;
        if (t >= ramp) return t - 0.5 * ramp;
        return 0.5 * t * t / ramp;
    endfunction

    function automatic real ramp_of(input bit level);
        return level ? ramp_up : ramp_dn;
    endfunction

    // mean of the side's blend over one step, exact for the ramp
    function automatic real mean_state(input int side, input real left, input real right);
        real ramp, fraction;
        ramp     = ramp_of(to_level[side]);
        fraction = (ramp_area(right - ramp_start[side], ramp)
                    - ramp_area(left - ramp_start[side], ramp)) / (right - left);
        return from_level[side] + (real'(to_level[side]) - real'(from_level[side])) * fraction;
    endfunction

    task automatic schedule(input int side, input bit level, input real now);
        edge_t next;
        real   delay;
        if (level == last_bit[side]) return;
        last_bit[side] = level;
        if (side < 3) delay = level ? t_up_p : t_dn_p;
        else          delay = level ? t_up_n : t_dn_n;
        next.start = now + delay - 0.5 * ramp_of(level);
        next.level = level;
        queue[side].push_back(next);
    endtask

    // ------------------------------------------------------------------
    // Linear algebra
    // ------------------------------------------------------------------
    // Working arrays live in the module, so no matrix is copied per step.
    real x [N];
    real state [SIDES];
    real g_side [SIDES];           // switch conductance, linearised at the step start
    real a_side [SIDES];           // switch current source that goes with it
    real k_matrix [N][N];          // 2E/h - A
    real r_matrix [N][N];          // 2E/h + A
    real work [N][N];
    real rhs [N];
    real solution [N];
    real cached_k [64][N][N];      // inverse of 2E/h - A
    real cached_phi [64][N][N];    // that inverse times 2E/h + A
    bit  cached [64];

    // A final device carries g v across it at low voltage and no more
    // than its saturation current: f(v) = i_sat tanh(g v / i_sat).
    function automatic real device(input real g, input real i_sat, input real v);
        return i_sat * $tanh(g * v / i_sat);
    endfunction

    function automatic real slope(input real g, input real i_sat, input real v);
        real t = $tanh(g * v / i_sat);
        return g * (1.0 - t * t);
    endfunction

    // Each side's current, s f_up(vdrv - v) - (1 - s) f_dn(v), linearised
    // about the node voltage at the start of the step, and what the
    // device falls short of g v there. Returns whether every side sits at
    // one level with its device within 3 % of linear.
    real shortfall [SIDES];

    function automatic bit switch_terms();
        bit mild = 1;
        for (int side = 0; side < SIDES; side++) begin
            real v  = x[at(side / 3, D + side % 3)];
            real s  = state[side];
            real gu = slope(g_up, i_up, vdrv - v);
            real gd = slope(g_dn, i_dn, v);
            g_side[side]    = s * gu + (1.0 - s) * gd;
            a_side[side]    = s * (device(g_up, i_up, vdrv - v) + gu * v) - (1.0 - s) * (device(g_dn, i_dn, v) - gd * v);
            shortfall[side] = s * (device(g_up, i_up, vdrv - v) - g_up * (vdrv - v))
                              - (1.0 - s) * (device(g_dn, i_dn, v) - g_dn * v);
            if (s != 0.0 && s != 1.0) mild = 0;
            if (s == 1.0 && g_up * (vdrv - v) > 0.3 * i_up) mild = 0;
            if (s == 1.0 && g_up * (v - vdrv) > 0.3 * i_up) mild = 0;
            if (s == 0.0 && g_dn * v > 0.3 * i_dn) mild = 0;
            if (s == 0.0 && -g_dn * v > 0.3 * i_dn) mild = 0;
        end
        return mild;
    endfunction

    task automatic system(input real length);
        for (int row = 0; row < N; row++)
            for (int col = 0; col < N; col++) begin
                k_matrix[row][col] = 2.0 * e[row][col] / length - a0[row][col];
                r_matrix[row][col] = 2.0 * e[row][col] / length + a0[row][col];
            end
        for (int side = 0; side < SIDES; side++) begin
            int node = at(side / 3, D + side % 3);
            k_matrix[node][node] += g_side[side];
            r_matrix[node][node] -= g_side[side];
        end
    endtask

    // solution of k_matrix y = rhs, by elimination with partial pivoting
    task automatic eliminate();
        for (int row = 0; row < N; row++)
            for (int col = 0; col < N; col++) work[row][col] = k_matrix[row][col];
        for (int col = 0; col < N; col++) begin
            int  pivot = col;
            real swap;
            for (int row = col + 1; row < N; row++)
                if ((work[row][col] < 0 ? -work[row][col] : work[row][col]) >
                    (work[pivot][col] < 0 ? -work[pivot][col] : work[pivot][col])) pivot = row;
            if (work[pivot][col] == 0.0) $fatal(1, "stepfir_model: singular combiner matrix");
            if (pivot != col) begin
                for (int c = 0; c < N; c++) begin
                    swap = work[col][c]; work[col][c] = work[pivot][c]; work[pivot][c] = swap;
                end
                swap = rhs[col]; rhs[col] = rhs[pivot]; rhs[pivot] = swap;
            end
            for (int row = col + 1; row < N; row++) begin
                real factor = work[row][col] / work[col][col];
                if (factor == 0.0) continue;
                for (int c = col; c < N; c++) work[row][c] -= factor * work[col][c];
                rhs[row] -= factor * rhs[col];
            end
        end
        for (int row = N - 1; row >= 0; row--) begin
            real sum = rhs[row];
            for (int c = row + 1; c < N; c++) sum -= work[row][c] * solution[c];
            solution[row] = sum / work[row][row];
        end
    endtask

    // the linear conductances of the key's levels
    task automatic fill_cache(input int key);
        for (int side = 0; side < SIDES; side++) g_side[side] = ((key >> side) & 1) ? g_up : g_dn;
        system(step);
        for (int col = 0; col < N; col++) begin
            for (int row = 0; row < N; row++) rhs[row] = (row == col) ? 1.0 : 0.0;
            eliminate();
            for (int row = 0; row < N; row++) cached_k[key][row][col] = solution[row];
        end
        for (int row = 0; row < N; row++)
            for (int col = 0; col < N; col++) begin
                real sum = 0.0;
                for (int m = 0; m < N; m++) sum += cached_k[key][row][m] * r_matrix[m][col];
                cached_phi[key][row][col] = sum;
            end
        cached[key] = 1;
    endtask

    // One step from left to right. With every switch at one level and its
    // device near its linear range, the step is one trapezoidal update
    // from the cache of linear conductances, and the device's shortfall
    // from linear at the step start is a source. Otherwise the driver
    // nodes move with a time constant of 5 to 10 ps, shorter than the
    // step, on which the trapezoidal rule rings, so the step is taken in
    // SUBSTEPS parts, each with the switch states averaged exactly over it
    // and the devices linearised anew.
    localparam int SUBSTEPS = 4;

    task automatic advance(input real left, input real right);
        real drive [N];
        real length;
        int  key;
        for (int side = 0; side < SIDES; side++) state[side] = mean_state(side, left, right);
        if (switch_terms()) begin
            key = 0;
            for (int row = 0; row < N; row++) drive[row] = 0.0;
            for (int side = 0; side < SIDES; side++) begin
                drive[at(side / 3, D + side % 3)] = 2.0 * (state[side] * g_up * vdrv + shortfall[side]);
                if (state[side] == 1.0) key |= 1 << side;
            end
            if (!cached[key]) fill_cache(key);
            for (int row = 0; row < N; row++) begin
                real sum = 0.0;
                for (int col = 0; col < N; col++)
                    sum += cached_phi[key][row][col] * x[col] + cached_k[key][row][col] * drive[col];
                solution[row] = sum;
            end
            for (int row = 0; row < N; row++) x[row] = solution[row];
            return;
        end

        length = (right - left) / SUBSTEPS;
        for (int part = 0; part < SUBSTEPS; part++) begin
            for (int side = 0; side < SIDES; side++)
                state[side] = mean_state(side, left + part * length, left + (part + 1) * length);
            void'(switch_terms());
            system(length);
            for (int row = 0; row < N; row++) begin
                real sum = 0.0;
                for (int col = 0; col < N; col++) sum += r_matrix[row][col] * x[col];
                rhs[row] = sum;
            end
            for (int side = 0; side < SIDES; side++) rhs[at(side / 3, D + side % 3)] += 2.0 * a_side[side];
            eliminate();
            for (int row = 0; row < N; row++) x[row] = solution[row];
        end
    endtask

    // ------------------------------------------------------------------
    // Start
    // ------------------------------------------------------------------
    logic [16:0] line;
    longint      sample;
    real         step_ps;

    initial begin
        string path;
        if (!$value$plusargs("model_fit=%s", path))
            $fatal(1, "stepfir_model: no fit file, give +model_fit=PATH");
        read_fit(path);
        period  = 1.0 / FS;
        step    = period / STEPS;
        step_ps = step * 1e12;
        g_up    = 1.0 / r_up;
        g_dn    = 1.0 / r_dn;
        build();

        // DC blocks and snubbers hold their mean charge, as after a long
        // balanced stream
        for (int row = 0; row < N; row++) x[row] = 0.0;
        for (int side = 0; side < 2; side++)
            for (int k = 0; k < 3; k++) begin
                x[at(side, D + k)]  = 0.5 * vdrv;
                x[at(side, SN + k)] = 0.5 * vdrv;
            end
        for (int side = 0; side < SIDES; side++) begin
            last_bit[side]   = side >= 3;
            from_level[side] = side >= 3;
            to_level[side]   = side >= 3;
            ramp_start[side] = -1.0;
        end
        line   = '0;
        sample = 0;
        count  = 0;
        rf     = 0.0;
        drv0   = 0.0;
        drv1   = 0.0;
        drv2   = 0.0;
    end

    // ------------------------------------------------------------------
    // One sample period a clock edge
    // ------------------------------------------------------------------
    real rf_out [STEPS];
    real drv_out [3][STEPS];

    always @(posedge clk) begin
        real now, left, right;
        bit  path_bit [3];

        now  = sample * period;
        line = {line[15:0], din};
        path_bit[0] = line[0] ^ sign0;
        path_bit[1] = line[8] ^ sign1;
        path_bit[2] = line[16] ^ sign2;
        for (int k = 0; k < 3; k++) begin
            schedule(k, path_bit[k], now);
            schedule(k + 3, !path_bit[k], now);
        end

        for (int index = 0; index < STEPS; index++) begin
            left  = now + index * step;
            right = left + step;
            for (int side = 0; side < SIDES; side++) begin
                if (queue[side].size() > 0 && queue[side][0].start < right) begin
                    from_level[side] = to_level[side];
                    to_level[side]   = queue[side][0].level;
                    ramp_start[side] = queue[side][0].start;
                    void'(queue[side].pop_front());
                end
            end
            advance(left, right);
            rf_out[index] = x[at(0, RF)] - x[at(1, RF)];
            for (int k = 0; k < 3; k++) drv_out[k][index] = x[at(0, D + k)] - x[at(1, D + k)];
        end
        sample++;

        // results one step apart, the last held until the next edge
        for (int index = 0; index < STEPS; index++) begin
            rf    = rf_out[index];
            drv0  = drv_out[0][index];
            drv1  = drv_out[1][index];
            drv2  = drv_out[2][index];
            count = count + 1;
            if (index < STEPS - 1) #(step_ps);
        end
    end

endmodule
