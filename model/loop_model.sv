`timescale 1ns / 1fs

module loop_model (
    input  logic       reference,
    input  logic       bias_enable,
    input  logic       pfd_enable,
    input  logic [5:0] band,
    input  logic [5:0] gain,
    input  logic [4:0] trim,
    input  logic [1:0] force_select,
    input  logic [4:0] word,
    input  logic       locked,
    output logic       div_out,
    output real        vtune,
    output real        vco_hz
);

    // the word register takes a mixed word when the word moves this close to its load edge
    localparam real LOAD_APERTURE_S = 50e-12;
    localparam real EDGE_TOLERANCE_S = 2e-15;
    localparam real PHASE_TOLERANCE_CYCLES = 1e-6;
    // the pump current collapses this close to either rail
    localparam real COMPLIANCE_V = 0.1;

    // parameters from the characterisation
    real vdd, ref_hz;
    real band_hz [0:63];
    real tune_a1, tune_a2;
    real tap_v [1:3];
    real force_r_ohm;
    real div_delay_s [8:31];
    int  div_latency_periods;
    real pump_unit_a, pump_least_units, pump_trim_lsb_a, pump_mismatch;
    real pfd_reset_s;
    real filter_c [0:2];
    real filter_r2_ohm, filter_r3_ohm;

    // bench hook, added to the oscillator frequency
    real frequency_offset_hz = 0.0;

    // filter state, nodes 0 (pump output, C1), 1 (C2) and 2 (vtune, C3)
    real basis [0:1][0:2][0:2];
    real rate [0:1][0:2];
    real input_weight [0:1][0:2];
    real output_weight [0:1][0:2];
    real mode [0:2];
    real probe_mode [0:2];
    real probe_vtune, probe_pump_node, probe_vtune_integral, probe_phase;
    int  basis_index;
    real drive_a;
    real last_s;
    int  trajectory = 0;

    // oscillator, divider and pfd state
    real phase_cycles, target_cycles;
    real band_frequency_hz;
    logic oscillating;
    logic up, down, resetting, held;
    logic [4:0] loaded [0:3];
    logic [4:0] previous_word;
    real last_word_change_s, last_load_s;
    int  mix_seed;
    event pfd_reset_request;
    logic ready = 1'b0;

    // parameter file

    function automatic int parameter_index(input string name);
        for (int k = 0; k <= 18; k++)
            if (name == parameter_name(k))
                return k;
        return -1;
    endfunction

    function automatic string parameter_name(input int index);
        case (index)
            0: return "vdd";
            1: return "ref_hz";
            2: return "vco_tune_a1";
            3: return "vco_tune_a2";
            4: return "tap_low_v";
            5: return "tap_mid_v";
            6: return "tap_high_v";
            7: return "force_r_ohm";
            8: return "div_latency_periods";
            9: return "pump_unit_a";
            10: return "pump_least_units";
            11: return "pump_trim_lsb_a";
            12: return "pump_mismatch";
            13: return "pfd_reset_s";
            14: return "filter_c1_f";
            15: return "filter_r2_ohm";
            16: return "filter_c2_f";
            17: return "filter_r3_ohm";
            18: return "filter_c3_f";
            default: return "";
        endcase
    endfunction

    task read_parameters(input string path);
        int    file, count, index;
        string line, name, extra;
        real   value;
        bit    band_seen [0:63];
        bit    delay_seen [8:31];
        bit    seen [0:23];

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "loop_model: cannot open parameter file %s", path);
        foreach (band_seen[k]) band_seen[k] = 0;
        foreach (delay_seen[k]) delay_seen[k] = 0;
        foreach (seen[k]) seen[k] = 0;

        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            count = $sscanf(line, "%s", name);
            if (count < 1 || name.len() == 0 || name.substr(0, 0) == "#")
                continue;
            count = $sscanf(line, "%s %g %s", name, value, extra);
            if (count != 2)
                $fatal(1, "loop_model: cannot parse line '%s' of %s", line, path);

            if ($sscanf(name, "vco_band_hz_%d%s", index, extra) == 1 && index >= 0 && index <= 63) begin
                band_hz[index] = value;
                band_seen[index] = 1;
            end else if ($sscanf(name, "div_delay_s_%d%s", index, extra) == 1 && index >= 8 && index <= 31) begin
                div_delay_s[index] = value;
                delay_seen[index] = 1;
            end else begin
                index = parameter_index(name);
                case (index)
                    0: vdd = value;
                    1: ref_hz = value;
                    2: tune_a1 = value;
                    3: tune_a2 = value;
                    4: tap_v[1] = value;
                    5: tap_v[2] = value;
                    6: tap_v[3] = value;
                    7: force_r_ohm = value;
                    8: div_latency_periods = int'(value);
                    9: pump_unit_a = value;
                    10: pump_least_units = value;
                    11: pump_trim_lsb_a = value;
                    12: pump_mismatch = value;
                    13: pfd_reset_s = value;
                    14: filter_c[0] = value;
                    15: filter_r2_ohm = value;
                    16: filter_c[1] = value;
                    17: filter_r3_ohm = value;
                    18: filter_c[2] = value;
                    default: $fatal(1, "loop_model: unknown parameter %s in %s", name, path);
                endcase
                seen[index] = 1;
            end
        end
        $fclose(file);

        for (int k = 0; k <= 18; k++)
            if (!seen[k])
                $fatal(1, "loop_model: %s is missing from %s", parameter_name(k), path);
        foreach (band_hz[k])
            if (!band_seen[k])
                $fatal(1, "loop_model: vco_band_hz_%0d is missing from %s", k, path);
        if (!delay_seen[8])
            $fatal(1, "loop_model: div_delay_s_8 is missing from %s", path);
        for (int m = 13; m <= 20; m++)
            if (!delay_seen[m])
                $fatal(1, "loop_model: div_delay_s_%0d is missing from %s", m, path);
        if (div_latency_periods < 1 || div_latency_periods > 4)
            $fatal(1, "loop_model: div_latency_periods %0d is outside 1 to 4", div_latency_periods);

        // moduli outside the table take the delay of the nearest measured one
        for (int m = 9; m <= 12; m++)
            div_delay_s[m] = (m <= 10) ? div_delay_s[8] : div_delay_s[13];
        for (int m = 21; m <= 31; m++)
            div_delay_s[m] = div_delay_s[20];
    endtask

    // filter modes
    // C dv/dt = -G v + e0 u is taken to the symmetric form S = C^-1/2 G C^-1/2 = V diag(rate) V^T, so each
    // mode decays on its own while the input u (pump and force tap current into C1) is constant between events

    task decompose(input int index, input real force_g);
        real a [0:2][0:2];
        real v [0:2][0:2];
        real g [0:2][0:2];
        real theta, t, c, s, apk, aqk, vkp, vkq, largest, g2, g3;

        g2 = 1.0 / filter_r2_ohm;
        g3 = 1.0 / filter_r3_ohm;
        g[0][0] = g2 + g3 + force_g; g[0][1] = -g2; g[0][2] = -g3;
        g[1][0] = -g2;               g[1][1] = g2;  g[1][2] = 0.0;
        g[2][0] = -g3;               g[2][1] = 0.0; g[2][2] = g3;
        for (int i = 0; i < 3; i++)
            for (int j = 0; j < 3; j++) begin
                a[i][j] = g[i][j] / $sqrt(filter_c[i] * filter_c[j]);
                v[i][j] = (i == j) ? 1.0 : 0.0;
            end

        // cyclic jacobi rotations
        for (int sweep = 0; sweep < 50; sweep++) begin
            if (a[0][1] * a[0][1] + a[0][2] * a[0][2] + a[1][2] * a[1][2]
                    < 1e-28 * (a[0][0] * a[0][0] + a[1][1] * a[1][1] + a[2][2] * a[2][2]))
                break;
            for (int p = 0; p < 2; p++)
                for (int q = p + 1; q < 3; q++) begin
                    if (a[p][q] == 0.0)
                        continue;
                    theta = (a[q][q] - a[p][p]) / (2.0 * a[p][q]);
                    t = (theta >= 0.0 ? 1.0 : -1.0) / ((theta >= 0.0 ? theta : -theta) + $sqrt(theta * theta + 1.0));
                    c = 1.0 / $sqrt(t * t + 1.0);
                    s = t * c;
                    for (int k = 0; k < 3; k++) begin
                        apk = a[p][k];
                        aqk = a[q][k];
                        a[p][k] = c * apk - s * aqk;
                        a[q][k] = s * apk + c * aqk;
                    end
                    for (int k = 0; k < 3; k++) begin
                        apk = a[k][p];
                        aqk = a[k][q];
                        a[k][p] = c * apk - s * aqk;
                        a[k][q] = s * apk + c * aqk;
                        vkp = v[k][p];
                        vkq = v[k][q];
                        v[k][p] = c * vkp - s * vkq;
                        v[k][q] = s * vkp + c * vkq;
                    end
                end
        end

        largest = 0.0;
        for (int k = 0; k < 3; k++)
            if (a[k][k] > largest)
                largest = a[k][k];
        for (int k = 0; k < 3; k++) begin
            // the charge-conserving mode of the open filter comes out as rounding noise
            rate[index][k] = (a[k][k] < 1e-9 * largest) ? 0.0 : a[k][k];
            for (int i = 0; i < 3; i++)
                basis[index][i][k] = v[i][k];
            input_weight[index][k] = v[0][k] / $sqrt(filter_c[0]);
            output_weight[index][k] = v[2][k] / $sqrt(filter_c[2]);
        end
    endtask

    // state after seconds at the present input, with the integral of vtune over them
    task probe(input real seconds);
        real lambda, x, decay, single, double, forced;
        probe_vtune = 0.0;
        probe_pump_node = 0.0;
        probe_vtune_integral = 0.0;
        for (int k = 0; k < 3; k++) begin
            lambda = rate[basis_index][k];
            x = lambda * seconds;
            if (x < 1e-4) begin
                decay = 1.0 - x + 0.5 * x * x;
                single = seconds * (1.0 - 0.5 * x + x * x / 6.0);
                double = seconds * seconds * (0.5 - x / 6.0);
            end else begin
                decay = $exp(-x);
                single = (1.0 - decay) / lambda;
                double = (seconds - single) / lambda;
            end
            forced = input_weight[basis_index][k] * drive_a;
            probe_mode[k] = mode[k] * decay + forced * single;
            probe_vtune += output_weight[basis_index][k] * probe_mode[k];
            probe_pump_node += input_weight[basis_index][k] * probe_mode[k];
            probe_vtune_integral += output_weight[basis_index][k] * (mode[k] * single + forced * double);
        end
        probe_phase = 0.0;
        if (oscillating)
            probe_phase = band_frequency_hz * (seconds + tune_a1 * (probe_vtune_integral - tap_v[2] * seconds)
                                               + tune_a2 * seconds * 0.5 * ((vtune - tap_v[2]) * (vtune - tap_v[2])
                                                   + (probe_vtune - tap_v[2]) * (probe_vtune - tap_v[2])))
                        + frequency_offset_hz * seconds;
    endtask

    task change_basis(input int index);
        real v [0:2];
        for (int node = 0; node < 3; node++) begin
            v[node] = 0.0;
            for (int k = 0; k < 3; k++)
                v[node] += basis[basis_index][node][k] * mode[k];
            v[node] = v[node] / $sqrt(filter_c[node]);
        end
        basis_index = index;
        for (int k = 0; k < 3; k++) begin
            mode[k] = 0.0;
            for (int node = 0; node < 3; node++)
                mode[k] += basis[index][node][k] * $sqrt(filter_c[node]) * v[node];
        end
    endtask

    task preset_filter(input real volts);
        for (int k = 0; k < 3; k++) begin
            mode[k] = 0.0;
            for (int node = 0; node < 3; node++)
                mode[k] += basis[basis_index][node][k] * $sqrt(filter_c[node]) * volts;
        end
    endtask

    // oscillator
    // f = f_band (1 + a1 dv + a2 dv^2), dv = vtune - tap_mid_v

    function real frequency_at(input real volts);
        real dv;
        dv = volts - tap_v[2];
        if (!oscillating)
            frequency_at = 0.0;
        else
            frequency_at = band_frequency_hz * (1.0 + tune_a1 * dv + tune_a2 * dv * dv) + frequency_offset_hz;
    endfunction

    // pump and force taps

    function real up_current();
        up_current = pump_unit_a * (pump_least_units + gain) + pump_trim_lsb_a * trim[3:0];
    endfunction

    function real down_current();
        down_current = pump_unit_a * (pump_least_units + gain) * (1.0 + pump_mismatch)
                     + pump_trim_lsb_a * 16 * trim[4];
    endfunction

    task update_drive();
        if (!up && !down)
            held = 1'b0;
        drive_a = 0.0;
        if (up && !held)
            drive_a += up_current();
        if (down && !held)
            drive_a -= down_current();
        if (force_select != 2'b00)
            drive_a += tap_v[force_select] / force_r_ohm;
        trajectory++;
    endtask

    function logic outside_compliance(input real volts);
        outside_compliance = (volts > vdd - COMPLIANCE_V && drive_a > 0.0)
                          || (volts < COMPLIANCE_V && drive_a < 0.0);
    endfunction

    // first time within seconds at which the pump output leaves its compliance, or seconds
    task compliance_time(input real seconds, output real first);
        real within_s, beyond_s, middle;
        first = seconds;
        if ((up || down) && !held)
            probe(seconds);
        if ((up || down) && !held && outside_compliance(probe_pump_node)) begin
            within_s = 0.0;
            beyond_s = seconds;
            for (int k = 0; k < 40; k++) begin
                middle = 0.5 * (within_s + beyond_s);
                probe(middle);
                if (outside_compliance(probe_pump_node))
                    beyond_s = middle;
                else
                    within_s = middle;
            end
            first = beyond_s;
        end
    endtask

    // advance to the present time

    task commit(input real seconds);
        probe(seconds);
        phase_cycles += probe_phase;
        for (int k = 0; k < 3; k++)
            mode[k] = probe_mode[k];
        vtune = probe_vtune;
        last_s += seconds;
    endtask

    task advance();
        real step, cut;
        step = $realtime * 1e-9 - last_s;
        if (step > 0.0) begin
            compliance_time(step, cut);
            if (cut < step) begin
                commit(cut);
                held = 1'b1;
                update_drive();
                commit(step - cut);
            end else begin
                commit(step);
            end
        end
        vco_hz = frequency_at(vtune);

        assert (vtune > -0.05 && vtune < vdd + 0.05)
            else $fatal(1, "loop_model: vtune %.4f V is outside the rails at %.3f us", vtune, last_s * 1e6);
    endtask

    // seconds until the phase reaches the end of the period, by Newton steps on the exact trajectory
    task edge_time(output real seconds);
        real remaining, error;
        remaining = target_cycles - phase_cycles;
        seconds = remaining / frequency_at(vtune);
        for (int k = 0; k < 8; k++) begin
            probe(seconds);
            error = remaining - probe_phase;
            if (error < PHASE_TOLERANCE_CYCLES && error > -PHASE_TOLERANCE_CYCLES)
                break;
            seconds += error / frequency_at(probe_vtune);
        end
    endtask

    // divider

    function int modulus_of(input logic [4:0] value);
        modulus_of = value[4] ? 16 + value[3:0] : 8 + value[2:0];
    endfunction

    function logic [4:0] mixed_word(input logic [4:0] held_word, input logic [4:0] arriving_word);
        logic [4:0] pick;
        pick = $random(mix_seed);
        mixed_word = (held_word & ~pick) | (arriving_word & pick);
    endfunction

    task load_word();
        real now_s;
        logic [4:0] taken;
        now_s = $realtime * 1e-9;
        taken = word;

        assert (!$isunknown(word) && word >= 5'd8)
            else $fatal(1, "loop_model: word %b loaded at %.3f us is not a modulus from 8 to 31", word, now_s * 1e6);
        if (now_s - last_word_change_s < LOAD_APERTURE_S) begin
            assert (!locked)
                else $fatal(1, "loop_model: the word moved %.1f ps before its load edge while locked at %.3f us",
                            (now_s - last_word_change_s) * 1e12, now_s * 1e6);
            taken = mixed_word(previous_word, word);
        end
        for (int k = 3; k > 0; k--)
            loaded[k] = loaded[k - 1];
        loaded[0] = taken;
        last_load_s = now_s;
    endtask

    always @(word) begin
        real now_s;
        now_s = $realtime * 1e-9;
        if (now_s - last_load_s < LOAD_APERTURE_S) begin
            assert (!locked)
                else $fatal(1, "loop_model: the word moved %.1f ps after its load edge while locked at %.3f us",
                            (now_s - last_load_s) * 1e12, now_s * 1e6);
            loaded[0] = mixed_word(loaded[0], word);
        end
        previous_word = word;
        last_word_change_s = now_s;
    end

    initial begin
        string path;
        real   start_v, wait_s;
        int    seen, ending, period;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "loop_model: no parameter file, give +params=FILE");
        read_parameters(path);
        start_v = 0.0;
        void'($value$plusargs("vtune0=%g", start_v));

        decompose(0, 0.0);
        decompose(1, 1.0 / force_r_ohm);
        basis_index = 0;
        preset_filter(start_v);
        last_s = 0.0;
        mix_seed = 1;
        up = 1'b0;
        down = 1'b0;
        held = 1'b0;
        resetting = 1'b0;
        oscillating = 1'b0;
        div_out = 1'b0;
        phase_cycles = 0.0;
        previous_word = word;
        last_word_change_s = -1.0;
        last_load_s = -1.0;
        probe(0.0);
        vtune = probe_vtune;
        take_controls();
        ready = 1'b1;

        forever begin
            if (!oscillating) begin
                div_out = 1'b0;
                wait (oscillating && !$isunknown(word));
                advance();
                phase_cycles = 0.0;
                for (int k = 0; k < 4; k++)
                    loaded[k] = word;
                target_cycles = modulus_of(word);
            end

            advance();
            if (!oscillating)
                continue;
            seen = trajectory;
            edge_time(wait_s);
            compliance_time(wait_s, wait_s);
            if (wait_s > EDGE_TOLERANCE_S) begin
                fork
                    #(wait_s * 1e9);
                    wait (trajectory != seen);
                join_any
                disable fork;
                continue;
            end

            // the oscillator edge that ends the period; div_out follows after the delay of this modulus
            ending = modulus_of(loaded[div_latency_periods - 1]);
            #(div_delay_s[ending] * 1e9);
            if (!oscillating)
                continue;
            div_out = 1'b1;
            load_word();
            period = modulus_of(loaded[div_latency_periods - 1]);
            target_cycles += period;
            div_out <= #(0.5e9 * period / vco_hz) 1'b0;
            if (pfd_enable && !resetting) begin
                advance();
                down = 1'b1;
                update_drive();
                if (up)
                    -> pfd_reset_request;
            end
        end
    end

    // pfd

    always @(posedge reference)
        if (ready && pfd_enable && !resetting) begin
            advance();
            up = 1'b1;
            update_drive();
            if (down)
                -> pfd_reset_request;
        end

    initial forever begin
        @(pfd_reset_request);
        resetting = 1'b1;
        #(pfd_reset_s * 1e9);
        advance();
        up = 1'b0;
        down = 1'b0;
        resetting = 1'b0;
        update_drive();
    end

    // control inputs

    task take_controls();
        int index;
        index = (force_select == 2'b00) ? 0 : 1;
        if (index != basis_index)
            change_basis(index);
        if (pfd_enable !== 1'b1) begin
            up = 1'b0;
            down = 1'b0;
        end
        oscillating = (bias_enable === 1'b1);
        band_frequency_hz = $isunknown(band) ? 0.0 : band_hz[band];
        update_drive();
        vco_hz = frequency_at(vtune);
    endtask

    always @(band or bias_enable or pfd_enable or gain or trim or force_select or frequency_offset_hz)
        if (ready) begin
            advance();
            take_controls();
        end

endmodule
