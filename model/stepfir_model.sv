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
    localparam int N     = 34;              // 13 states a side, 8 of the supplies
    localparam int D     = 0;               // driver nodes, C1 and drain
    localparam int L     = 3;               // coil terminals, DC block and pad
    localparam int RF    = 6;               // summing node
    localparam int I     = 7;               // coil currents
    localparam int SN    = 10;              // snubber nodes, across each DC block
    localparam real C_DIE = 10e-12;         // die to board, estimated
    localparam int DRV   = 26;              // die's vdd_drv, vss and vdd
    localparam int VSS   = 27;
    localparam int VDD   = 28;
    localparam int IDRV  = 29;              // bond-wire currents into the die
    localparam int IVSS  = 30;
    localparam int IVDD  = 31;
    localparam int BDRV  = 32;              // damped decoupling banks
    localparam int BVDD  = 33;

    // ------------------------------------------------------------------
    // Parameters from the fit file
    // ------------------------------------------------------------------
    real vdrv, r_up, r_dn, i_up, i_dn, c_out, c1, cb, r_snub, c_snub, c2;
    real t_up_p, t_dn_p, t_up_n, t_dn_n, ramp_up, ramp_dn;
    real l_coil, r_coil, c_pad_l, c_pad_rf, c_pad_sn, r_bleed, r_load;
    real v_pre, slope_up, slope_dn, drive_up, drive_dn, pre_start, pre_stop, q_edge, t_charge, w_charge;
    real v_board, l_vdd, r_vdd, l_drv, r_drv, l_vss, r_vss, c_vdd, rb_vdd, cb_vdd, c_drv, rb_drv, cb_drv;

    localparam int KEYS = 47;
    string key_name [KEYS] = '{"vdrv", "r_up", "r_dn", "i_up", "i_dn", "c_out", "c1", "cb", "r_snub", "c_snub", "c2",
                               "t_up_p", "t_dn_p", "t_up_n", "t_dn_n", "ramp_up", "ramp_dn",
                               "l_coil", "r_coil", "c_pad_l", "c_pad_rf", "c_pad_sn", "r_bleed", "r_load",
                               "v_pre", "slope_up", "slope_dn", "drive_up", "drive_dn", "pre_start", "pre_stop", "q_edge", "t_charge",
                               "w_charge", "v_board", "l_vdd", "r_vdd", "l_drv", "r_drv", "l_vss", "r_vss",
                               "c_vdd", "rb_vdd", "cb_vdd", "c_drv", "rb_drv", "cb_drv"};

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
            // supply slopes may take either sign and the pre-driver window
            // may open at the clock edge; every other value is positive
            if (key_name[k] == "pre_start") begin
                if (value[k] < 0.0) $fatal(1, "stepfir_model: pre_start must not be negative in %s", path);
            end
            else if (value[k] <= 0.0 && key_name[k].substr(0, 4) != "slope" && key_name[k].substr(0, 4) != "drive")
                $fatal(1, "stepfir_model: %s must be positive in %s", key_name[k], path);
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
                "v_pre":    v_pre    = value[k];
                "slope_up": slope_up = value[k];
                "slope_dn": slope_dn = value[k];
                "drive_up": drive_up = value[k];
                "drive_dn": drive_dn = value[k];
                "pre_start": pre_start = value[k];
                "pre_stop": pre_stop = value[k];
                "q_edge":   q_edge   = value[k];
                "t_charge": t_charge = value[k];
                "w_charge": w_charge = value[k];
                "v_board":  v_board  = value[k];
                "l_vdd":    l_vdd    = value[k];
                "r_vdd":    r_vdd    = value[k];
                "l_drv":    l_drv    = value[k];
                "r_drv":    r_drv    = value[k];
                "l_vss":    l_vss    = value[k];
                "r_vss":    r_vss    = value[k];
                "c_vdd":    c_vdd    = value[k];
                "rb_vdd":   rb_vdd   = value[k];
                "cb_vdd":   cb_vdd   = value[k];
                "c_drv":    c_drv    = value[k];
                "rb_drv":   rb_drv   = value[k];
                "cb_drv":   cb_drv   = value[k];
                default:    $fatal(1, "stepfir_model: key %s has no parameter", key_name[k]);
            endcase
        end
    endtask

    // ------------------------------------------------------------------
    // Combiner and supplies as E dx/dt = A x + b
    // ------------------------------------------------------------------
    // Per side: v(d0..d2), v(l0..l2), v(rf), i(coil0..coil2), the coil
    // current flowing from l to rf. The load joins the two sides. Every
    // capacitor to ground returns to the die's vss, which reaches the
    // board through its bond wires, as do vdd_drv and vdd.
    real e [N][N];
    real a0 [N][N];
    real b0 [N];
    real g_up, g_dn, period, step;

    function automatic int at(input int side, input int offset);
        return side * 13 + offset;
    endfunction

    task automatic capacitor(input int p, input int q, input real c);
        e[p][p] += c;
        e[q][q] += c;
        e[p][q] -= c;
        e[q][p] -= c;
    endtask

    task automatic conductor(input int p, input int q, input real g);
        a0[p][p] -= g;
        a0[q][q] -= g;
        a0[p][q] += g;
        a0[q][p] += g;
    endtask

    // bond wire from an ideal board level into a die node
    task automatic bond(input int node, input int current, input real l, input real r, input real level);
        e[current][current]  = l;
        a0[current][node]    = -1.0;
        a0[current][current] = -r;
        a0[node][current]   += 1.0;
        b0[current]          = level;
    endtask

    task automatic build();
        for (int r = 0; r < N; r++) begin
            b0[r] = 0.0;
            for (int c = 0; c < N; c++) begin
                e[r][c]  = 0.0;
                a0[r][c] = 0.0;
            end
        end
        for (int side = 0; side < 2; side++) begin
            int rf_node = at(side, RF);
            for (int k = 0; k < 3; k++) begin
                int d_node  = at(side, D + k);
                int l_node  = at(side, L + k);
                int coil    = at(side, I + k);
                int sn_node = at(side, SN + k);

                // C1 and the drain, DC block, coil pad
                capacitor(d_node, VSS, c1 + c_out);
                capacitor(d_node, l_node, cb);
                capacitor(l_node, VSS, c_pad_l);

                // snubber across the DC block
                conductor(d_node, sn_node, 1.0 / r_snub);
                capacitor(sn_node, l_node, c_snub);
                capacitor(sn_node, VSS, c_pad_sn);

                // coil: L di/dt = v(l) - v(rf) - R i
                e[coil][coil]     = l_coil;
                a0[coil][l_node]  = 1.0;
                a0[coil][rf_node] = -1.0;
                a0[coil][coil]    = -r_coil;
                a0[l_node][coil]  = -1.0;
                a0[rf_node][coil] = 1.0;
            end

            // C2 and pad, bleed
            capacitor(rf_node, VSS, c2 + c_pad_rf);
            conductor(rf_node, VSS, 1.0 / r_bleed);
        end
        conductor(at(0, RF), at(1, RF), 1.0 / r_load);

        // package and decoupling
        bond(DRV, IDRV, l_drv, r_drv, v_board);
        bond(VDD, IVDD, l_vdd, r_vdd, v_board);
        bond(VSS, IVSS, l_vss, r_vss, 0.0);

        // The die reaches board ground only through its bond wires, so
        // without a capacitance of its own its potential is an algebraic
        // state, which the trapezoidal rule leaves ringing from step to
        // step; at ss_hot that ringing grew until the die sat at 5e10 V.
        // The die's capacitance to the board, estimated at 10 pF, makes it
        // a state; it moves no differential figure.
        e[VSS][VSS] += C_DIE;
        capacitor(DRV, VSS, c_drv);
        conductor(DRV, BDRV, 1.0 / rb_drv);
        capacitor(BDRV, VSS, cb_drv);
        capacitor(VDD, VSS, c_vdd);
        conductor(VDD, BVDD, 1.0 / rb_vdd);
        capacitor(BVDD, VSS, cb_vdd);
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

    // An edge waits until its pre-drivers' window has passed. Its switch
    // time then moves with the mean of the die's vdd - vss over the
    // window, at the slope fitted for its direction.
    // A few slots a side: windows are shorter than two sample periods.
    localparam int SLOTS = 4;
    real pending_capture [SIDES][SLOTS];
    real pending_area    [SIDES][SLOTS];
    bit  pending_level   [SIDES][SLOTS];
    bit  pending_used    [SIDES][SLOTS];

    // charge that an edge's pre-drivers draw from vdd
    typedef struct {
        real start;
        real stop;
        real current;
    } pulse_t;

    pulse_t pulses [$];

    function automatic bit schedule(input int side, input bit level, input real now);
        int slot = -1;
        if (level == last_bit[side]) return 0;
        last_bit[side] = level;
        for (int k = SLOTS - 1; k >= 0; k--) if (!pending_used[side][k]) slot = k;
        if (slot < 0) $fatal(1, "stepfir_model: more than %0d edges wait on their pre-drivers", SLOTS);
        pending_used[side][slot]    = 1;
        pending_capture[side][slot] = now;
        pending_area[side][slot]    = 0.0;
        pending_level[side][slot]   = level;
        return 1;
    endfunction

    task automatic draw(input real now);
        pulse_t next;
        next.start   = now + t_charge - 0.5 * w_charge;
        next.stop    = now + t_charge + 0.5 * w_charge;
        next.current = q_edge / w_charge;
        pulses.push_back(next);
    endtask

    // pre-driver supply over one step, linear between its ends
    task automatic watch_supply(input real left, input real right, input real v_left, input real v_right);
        for (int side = 0; side < SIDES; side++)
            for (int slot = 0; slot < SLOTS; slot++)
                if (pending_used[side][slot]) settle_edge(side, slot, left, right, v_left, v_right);
    endtask

    task automatic settle_edge(input int side, input int slot, input real left, input real right,
                               input real v_left, input real v_right);
        real   open, close, from, to, v_from, v_to, supply, delay;
        bit    level;
        edge_t next;
        open  = pending_capture[side][slot] + pre_start;
        close = pending_capture[side][slot] + pre_stop;
        from  = left > open ? left : open;
        to    = right < close ? right : close;
        if (to > from) begin
            v_from = v_left + (v_right - v_left) * (from - left) / (right - left);
            v_to   = v_left + (v_right - v_left) * (to - left) / (right - left);
            pending_area[side][slot] += 0.5 * (v_from + v_to) * (to - from);
        end
        if (close <= right) begin
            level  = pending_level[side][slot];
            supply = pending_area[side][slot] / (pre_stop - pre_start);
            if (side < 3) delay = level ? t_up_p : t_dn_p;
            else          delay = level ? t_up_n : t_dn_n;
            delay += (level ? slope_up : slope_dn) * (supply - v_pre);
            next.start = pending_capture[side][slot] + delay - 0.5 * ramp_of(level);
            if (next.start < right) next.start = right;
            next.level = level;
            queue[side].push_back(next);
            pending_used[side][slot] = 0;
        end
    endtask

    // mean pre-driver current over a step
    function automatic real drawn(input real left, input real right);
        real sum = 0.0;
        foreach (pulses[k]) begin
            real from = left > pulses[k].start ? left : pulses[k].start;
            real to   = right < pulses[k].stop ? right : pulses[k].stop;
            if (to > from) sum += pulses[k].current * (to - from);
        end
        return sum / (right - left);
    endfunction

    // ------------------------------------------------------------------
    // Linear algebra
    // ------------------------------------------------------------------
    // Working arrays live in the module, so no matrix is copied per step.
    real x [N];
    real state [SIDES];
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

    // Each side's pull-up s f_up(vdd_drv - v) and pull-down
    // (1 - s) f_dn(v - vss), linearised about the step start: the
    // conductances, the sources that go with them, and what each device
    // falls short of its linear conductance there. Returns whether every
    // side sits at one level with its device within 60 % of its linear current.
    real g_pull_up [SIDES];
    real g_pull_dn [SIDES];
    real j_up [SIDES];             // from vdd_drv into the driver node
    real j_dn [SIDES];             // from the driver node into vss
    real short_up [SIDES];
    real short_dn [SIDES];

    // Each final device's drive scales with its own gate-source voltage:
    // vdd_drv for the pull-up, whose gate falls to vss, and vdd for the
    // pull-down, whose gate rises to the pre-drivers' vdd.
    function automatic bit switch_terms();
        bit  mild = 1;
        real scale_up = 1.0 + drive_up * (x[DRV] - x[VSS] - vdrv);
        real scale_dn = 1.0 + drive_dn * (x[VDD] - x[VSS] - v_pre);
        for (int side = 0; side < SIDES; side++) begin
            real v  = x[at(side / 3, D + side % 3)];
            real u  = x[DRV] - v;
            real w  = v - x[VSS];
            real s  = state[side];
            real fu = device(g_up * scale_up, i_up * scale_up, u);
            real fd = device(g_dn * scale_dn, i_dn * scale_dn, w);
            real gu = slope(g_up * scale_up, i_up * scale_up, u);
            real gd = slope(g_dn * scale_dn, i_dn * scale_dn, w);
            g_pull_up[side] = s * gu;
            g_pull_dn[side] = (1.0 - s) * gd;
            j_up[side]      = s * (fu - gu * u);
            j_dn[side]      = (1.0 - s) * (fd - gd * w);
            short_up[side]  = s * (fu - g_up * u);
            short_dn[side]  = (1.0 - s) * (fd - g_dn * w);
            if (s != 0.0 && s != 1.0) mild = 0;
            if (s == 1.0 && (g_up * u > 0.6 * i_up || -g_up * u > 0.6 * i_up)) mild = 0;
            if (s == 0.0 && (g_dn * w > 0.6 * i_dn || -g_dn * w > 0.6 * i_dn)) mild = 0;
        end
        return mild;
    endfunction

    task automatic stamp(input int p, input int q, input real g);
        k_matrix[p][p] += g;
        k_matrix[q][q] += g;
        k_matrix[p][q] -= g;
        k_matrix[q][p] -= g;
        r_matrix[p][p] -= g;
        r_matrix[q][q] -= g;
        r_matrix[p][q] += g;
        r_matrix[q][p] += g;
    endtask

    task automatic system(input real length);
        for (int row = 0; row < N; row++)
            for (int col = 0; col < N; col++) begin
                k_matrix[row][col] = 2.0 * e[row][col] / length - a0[row][col];
                r_matrix[row][col] = 2.0 * e[row][col] / length + a0[row][col];
            end
        for (int side = 0; side < SIDES; side++) begin
            int node = at(side / 3, D + side % 3);
            stamp(node, DRV, g_pull_up[side]);
            stamp(node, VSS, g_pull_dn[side]);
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
        for (int side = 0; side < SIDES; side++) begin
            g_pull_up[side] = ((key >> side) & 1) ? g_up : 0.0;
            g_pull_dn[side] = ((key >> side) & 1) ? 0.0 : g_dn;
        end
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

    // sources of one step: board levels, the devices' own terms and the
    // pre-drivers' current, each doubled for the trapezoidal rule
    real drive [N];

    task automatic sources(input bit linear, input real current);
        for (int row = 0; row < N; row++) drive[row] = 2.0 * b0[row];
        for (int side = 0; side < SIDES; side++) begin
            int  node = at(side / 3, D + side % 3);
            real up   = linear ? short_up[side] : j_up[side];
            real down = linear ? short_dn[side] : j_dn[side];
            drive[node] += 2.0 * (up - down);
            drive[DRV]  -= 2.0 * up;
            drive[VSS]  += 2.0 * down;
        end
        drive[VDD] -= 2.0 * current;
        drive[VSS] += 2.0 * current;
    endtask

    task automatic advance(input real left, input real right);
        real length;
        int  key;
        for (int side = 0; side < SIDES; side++) state[side] = mean_state(side, left, right);
        if (switch_terms()) begin
            key = 0;
            sources(1, drawn(left, right));
            for (int side = 0; side < SIDES; side++) if (state[side] == 1.0) key |= 1 << side;
            if (!cached[key]) fill_cache(key);
            for (int row = 0; row < N; row++) begin
                real sum = 0.0;
                for (int col = 0; col < N; col++)
                    sum += cached_phi[key][row][col] * x[col] + cached_k[key][row][col] * drive[col];
                solution[row] = sum;
            end
            for (int row = 0; row < N; row++) x[row] = solution[row];
            watch_crossings(right);
            return;
        end

        length = (right - left) / SUBSTEPS;
        for (int part = 0; part < SUBSTEPS; part++) begin
            real from = left + part * length;
            for (int side = 0; side < SIDES; side++) state[side] = mean_state(side, from, from + length);
            void'(switch_terms());
            sources(0, drawn(from, from + length));
            switched();
            watch_crossings(from + length);
        end
    endtask

    // ------------------------------------------------------------------
    // Substeps with the switches as a low-rank change
    // ------------------------------------------------------------------
    // The switches touch only the driver nodes, vdd_drv and vss, so a
    // substep solves (K0 + U S U') y = rhs from the stored inverse of K0,
    // the system without switches, and one 8 x 8 system (Woodbury).
    localparam int PORTS = 8;
    real k0_inverse [N][N];
    real r0_matrix  [N][N];
    int  port       [PORTS];
    real reduced    [PORTS][PORTS];
    real reduced_rhs  [PORTS];
    real reduced_x    [PORTS];
    real stamp_sub  [PORTS][PORTS];
    real z          [N];

    task automatic prepare_substeps();
        for (int side = 0; side < SIDES; side++) begin
            g_pull_up[side] = 0.0;
            g_pull_dn[side] = 0.0;
            port[side] = at(side / 3, D + side % 3);
        end
        port[6] = DRV;
        port[7] = VSS;
        system(step / SUBSTEPS);
        for (int row = 0; row < N; row++)
            for (int col = 0; col < N; col++) r0_matrix[row][col] = r_matrix[row][col];
        for (int col = 0; col < N; col++) begin
            for (int row = 0; row < N; row++) rhs[row] = (row == col) ? 1.0 : 0.0;
            eliminate();
            for (int row = 0; row < N; row++) k0_inverse[row][col] = solution[row];
        end
    endtask

    task automatic add_stamp(input int p, input int q, input real g);
        stamp_sub[p][p] += g;
        stamp_sub[q][q] += g;
        stamp_sub[p][q] -= g;
        stamp_sub[q][p] -= g;
    endtask

    task automatic switched();
        for (int a = 0; a < PORTS; a++)
            for (int b = 0; b < PORTS; b++) stamp_sub[a][b] = 0.0;
        for (int side = 0; side < SIDES; side++) begin
            add_stamp(side, 6, g_pull_up[side]);
            add_stamp(side, 7, g_pull_dn[side]);
        end

        // rhs = (R0 - U S U') x + sources, then z = K0^-1 rhs
        for (int row = 0; row < N; row++) begin
            real sum = drive[row];
            for (int col = 0; col < N; col++) sum += r0_matrix[row][col] * x[col];
            rhs[row] = sum;
        end
        for (int a = 0; a < PORTS; a++) begin
            real sum = 0.0;
            for (int b = 0; b < PORTS; b++) sum += stamp_sub[a][b] * x[port[b]];
            rhs[port[a]] -= sum;
        end
        for (int row = 0; row < N; row++) begin
            real sum = 0.0;
            for (int col = 0; col < N; col++) sum += k0_inverse[row][col] * rhs[col];
            z[row] = sum;
        end

        // (I + S K0^-1[P,P]) w = S z[P]
        for (int a = 0; a < PORTS; a++) begin
            real sum = 0.0;
            for (int b = 0; b < PORTS; b++) sum += stamp_sub[a][b] * z[port[b]];
            reduced_rhs[a] = sum;
            for (int b = 0; b < PORTS; b++) begin
                real product = 0.0;
                for (int m = 0; m < PORTS; m++) product += stamp_sub[a][m] * k0_inverse[port[m]][port[b]];
                reduced[a][b] = (a == b ? 1.0 : 0.0) + product;
            end
        end
        solve_reduced();

        // y = z - K0^-1[:,P] w
        for (int row = 0; row < N; row++) begin
            real sum = z[row];
            for (int b = 0; b < PORTS; b++) sum -= k0_inverse[row][port[b]] * reduced_x[b];
            x[row] = sum;
        end
    endtask

    task automatic solve_reduced();
        for (int col = 0; col < PORTS; col++) begin
            int  pivot = col;
            real swap;
            for (int row = col + 1; row < PORTS; row++)
                if ((reduced[row][col] < 0 ? -reduced[row][col] : reduced[row][col]) >
                    (reduced[pivot][col] < 0 ? -reduced[pivot][col] : reduced[pivot][col])) pivot = row;
            if (reduced[pivot][col] == 0.0) $fatal(1, "stepfir_model: singular switch update");
            if (pivot != col) begin
                for (int c = 0; c < PORTS; c++) begin
                    swap = reduced[col][c]; reduced[col][c] = reduced[pivot][c]; reduced[pivot][c] = swap;
                end
                swap = reduced_rhs[col]; reduced_rhs[col] = reduced_rhs[pivot]; reduced_rhs[pivot] = swap;
            end
            for (int row = col + 1; row < PORTS; row++) begin
                real factor = reduced[row][col] / reduced[col][col];
                for (int c = col; c < PORTS; c++) reduced[row][c] -= factor * reduced[col][c];
                reduced_rhs[row] -= factor * reduced_rhs[col];
            end
        end
        for (int row = PORTS - 1; row >= 0; row--) begin
            real sum = reduced_rhs[row];
            for (int c = row + 1; c < PORTS; c++) sum -= reduced[row][c] * reduced_x[c];
            reduced_x[row] = sum / reduced[row][row];
        end
    endtask

    // ------------------------------------------------------------------
    // Driver-output crossings
    // ------------------------------------------------------------------
    // With +crossings=FILE each zero crossing of a differential driver
    // output is written as its path, 1 for rising or 0, and its time in
    // seconds, interpolated between solved points.
    int  crossing_file;
    real last_time;
    real last_drive [3];

    task automatic watch_crossings(input real now);
        for (int k = 0; k < 3; k++) begin
            real value = x[at(0, D + k)] - x[at(1, D + k)];
            if (crossing_file != 0 && (value > 0.0) != (last_drive[k] > 0.0)) begin
                real time_at = last_time + (now - last_time) * last_drive[k] / (last_drive[k] - value);
                $fwrite(crossing_file, "%0d %0d %.6e\n", k, value > 0.0, time_at);
                $fflush(crossing_file);
            end
            last_drive[k] = value;
        end
        last_time = now;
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
        prepare_substeps();

        // every edge must know its supply before its ramp starts
        if (pre_stop + step > t_up_p - 0.5 * ramp_up || pre_stop + step > t_up_n - 0.5 * ramp_up ||
            pre_stop + step > t_dn_p - 0.5 * ramp_dn || pre_stop + step > t_dn_n - 0.5 * ramp_dn)
            $fatal(1, "stepfir_model: the pre-driver window of %s ends less than a step before a switch ramp", path);

        // DC blocks and snubbers hold their mean charge, as after a long
        // balanced stream
        for (int row = 0; row < N; row++) x[row] = 0.0;
        for (int side = 0; side < 2; side++)
            for (int k = 0; k < 3; k++) begin
                x[at(side, D + k)]  = 0.5 * v_board;
                x[at(side, SN + k)] = 0.5 * v_board;
            end
        x[DRV]  = v_board;
        x[BDRV] = v_board;
        x[VDD]  = v_board;
        x[BVDD] = v_board;

        crossing_file = 0;
        if ($value$plusargs("crossings=%s", path)) begin
            crossing_file = $fopen(path, "w");
            if (crossing_file == 0) $fatal(1, "stepfir_model: cannot write '%s'", path);
        end
        last_time = 0.0;
        for (int k = 0; k < 3; k++) last_drive[k] = 0.0;
        for (int side = 0; side < SIDES; side++) begin
            for (int slot = 0; slot < SLOTS; slot++) pending_used[side][slot] = 0;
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
        real now, left, right, supply_left;
        bit  path_bit [3];
        bit  moved;

        now  = sample * period;
        line = {line[15:0], din};
        path_bit[0] = line[0] ^ sign0;
        path_bit[1] = line[8] ^ sign1;
        path_bit[2] = line[16] ^ sign2;
        for (int k = 0; k < 3; k++) begin
            moved = schedule(k, path_bit[k], now);
            void'(schedule(k + 3, !path_bit[k], now));
            if (moved) draw(now);
        end
        while (pulses.size() > 0 && pulses[0].stop < now) void'(pulses.pop_front());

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
            supply_left = x[VDD] - x[VSS];
            advance(left, right);
            watch_supply(left, right, supply_left, x[VDD] - x[VSS]);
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
