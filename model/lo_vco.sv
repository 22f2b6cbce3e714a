// ==============================================================================
// lo_vco.sv    Real-number model of the VCO and LO divider
// ==============================================================================

`timescale 1ns/1fs

module lo_vco (
    input  wire       en,
    input  wire [2:0] code,
    input  real       vtune,
    output real       f_vco,
    output logic      div16,
    output logic      lo_i_p,
    output logic      lo_q_p,
    output logic      lo_i_n,
    output logic      lo_q_n
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam real    PI         = 3.14159265358979;
    localparam integer MAX_POINTS = 64;
    localparam integer MAX_ROWS   = 64;
    localparam integer CODES      = 8;
    localparam integer STEPS      = 180;     // points over one cycle of the swing
    localparam integer PASSES     = 16;      // bisection steps of the channel balance
    localparam integer QUARTERS   = 32;      // quarter LO periods in one div16 period
    localparam real    F_QUALITY  = 4.9e9;   // frequency at which inductor_q is given

    // ------------------------------------------------------------------------
    // Parameters from the file
    // ------------------------------------------------------------------------

    // Curve 0 is the pair, curves 1 and up are the varactor rows in rising
    // vtune. Grid 0 is pair_v, grid 1 is varactor_v, grid 2 is common_f.
    // channel holds the varactor channel voltage at each point of varactor_v.
    real    inductance;
    real    inductor_q;
    real    c_fixed;
    real    c_load;
    real    c_bit     [0:2];
    real    swing     [0:CODES-1];
    real    grid      [0:2][0:MAX_POINTS-1];
    integer points    [0:2];
    real    curve     [0:MAX_ROWS][0:MAX_POINTS-1];
    real    drain     [0:MAX_POINTS-1];
    real    common_r  [0:CODES-1][0:MAX_POINTS-1];
    real    common_x  [0:CODES-1][0:MAX_POINTS-1];
    bit     common_seen [0:1][0:CODES-1];
    real    channel   [1:MAX_ROWS][0:MAX_POINTS-1];
    real    var_vtune [1:MAX_ROWS];
    real    var_u_vt  [1:MAX_ROWS];
    integer var_rows;
    integer u_rows;

    // first-harmonic capacitance of each curve at each code's swing
    real    harmonic  [0:MAX_ROWS][0:CODES-1];
    bit     known     [0:MAX_ROWS][0:CODES-1];
    real    drain_second [0:CODES-1];
    real    loss_rate;
    bit     ready = 1'b0;

    // ------------------------------------------------------------------------
    // Tables
    // ------------------------------------------------------------------------

    // index k of the grid interval [k, k+1] that holds x, clamped at the ends
    function automatic integer interval(input integer axis, input real x);
        integer low;
        integer high;
        integer middle;
        begin
            low  = 0;
            high = points[axis] - 1;
            while (high - low > 1) begin
                middle = (low + high) / 2;
                if (x < grid[axis][middle]) high = middle;
                else                        low  = middle;
            end
            interval = low;
        end
    endfunction

    function automatic real curve_at(input integer index, input integer axis,
                                     input real x);
        integer k;
        real t;
        begin
            k = interval(axis, x);
            t = (x - grid[axis][k]) / (grid[axis][k+1] - grid[axis][k]);
            if (t < 0.0) t = 0.0;
            if (t > 1.0) t = 1.0;
            curve_at = curve[index][k] + t * (curve[index][k+1] - curve[index][k]);
        end
    endfunction

    function automatic real drain_at(input real x);
        integer k;
        real t;
        begin
            k = interval(0, x);
            t = (x - grid[0][k]) / (grid[0][k+1] - grid[0][k]);
            if (t < 0.0) t = 0.0;
            if (t > 1.0) t = 1.0;
            drain_at = drain[k] + t * (drain[k+1] - drain[k]);
        end
    endfunction

    // common-mode R (part 0) or X (part 1) of one code at frequency f
    function automatic real common_at(input integer part, input integer index,
                                      input real f);
        integer k;
        real t;
        real low;
        real high;
        begin
            if (f < grid[2][0] || f > grid[2][points[2]-1])
                $fatal(1, "lo_vco: %g Hz outside common_f (%g to %g Hz)",
                       f, grid[2][0], grid[2][points[2]-1]);
            k = interval(2, f);
            t = (f - grid[2][k]) / (grid[2][k+1] - grid[2][k]);
            low  = part ? common_x[index][k]   : common_r[index][k];
            high = part ? common_x[index][k+1] : common_r[index][k+1];
            common_at = low + t * (high - low);
        end
    endfunction

    function automatic real channel_at(input integer row, input real x);
        integer k;
        real t;
        begin
            k = interval(1, x);
            t = (x - grid[1][k]) / (grid[1][k+1] - grid[1][k]);
            if (t < 0.0) t = 0.0;
            if (t > 1.0) t = 1.0;
            channel_at = channel[row][k] + t * (channel[row][k+1] - channel[row][k]);
        end
    endfunction

    // Node voltage over one cycle: the swing a cos(theta) about centre and
    // the common-mode second harmonic Re(V2 exp(j 2 theta)).
    function automatic real node_voltage(input real theta, input real centre,
                                         input real amplitude, input real v2_re,
                                         input real v2_im);
        node_voltage = centre + amplitude * $cos(theta)
                       + v2_re * $cos(2.0 * theta) - v2_im * $sin(2.0 * theta);
    endfunction

    // First-harmonic capacitance, the cos(theta) part of the charge over a:
    // C(v) weighted by -dv/dtheta sin(theta) / a over one cycle. Without a
    // second harmonic this is C weighted by 2 sin^2, so a constant C returns
    // itself and the odd part of a C-V curve cancels.
    function automatic real first_harmonic(input integer index, input integer axis,
                                           input real centre, input real amplitude,
                                           input real v2_re, input real v2_im);
        integer k;
        real theta;
        real slope;
        real total;
        begin
            total = 0.0;
            for (k = 0; k < STEPS; k++) begin
                theta = 2.0 * PI * (k + 0.5) / STEPS;
                slope = amplitude * $sin(theta)
                        + 2.0 * v2_re * $sin(2.0 * theta) + 2.0 * v2_im * $cos(2.0 * theta);
                total += curve_at(index, axis,
                                  node_voltage(theta, centre, amplitude, v2_re, v2_im))
                         * slope * $sin(theta) / amplitude;
            end
            first_harmonic = 2.0 * total / STEPS;
        end
    endfunction

    // Second-harmonic current drawn by a nonlinear capacitor under
    // a cos(w t), j (2 w a / pi) times the integral of C sin^2 cos. Only the
    // imaginary part is returned, the real part is zero.
    function automatic real second_current(input integer index, input integer axis,
                                           input real centre, input real amplitude,
                                           input real omega);
        integer k;
        real theta;
        real total;
        begin
            total = 0.0;
            for (k = 0; k < STEPS; k++) begin
                theta = 2.0 * PI * (k + 0.5) / STEPS;
                total += curve_at(index, axis, centre + amplitude * $cos(theta))
                         * $sin(theta) ** 2 * $cos(theta);
            end
            second_current = 2.0 * omega * amplitude * 2.0 * total / STEPS;
        end
    endfunction

    // cos(2 theta) part of the pair's DC drain current of one node, swept
    // over the differential swing
    function automatic real drain_harmonic(input real amplitude);
        integer k;
        real theta;
        real total;
        begin
            total = 0.0;
            for (k = 0; k < STEPS; k++) begin
                theta = 2.0 * PI * (k + 0.5) / STEPS;
                total += drain_at(amplitude * $cos(theta)) * $cos(2.0 * theta);
            end
            drain_harmonic = 2.0 * total / STEPS;
        end
    endfunction

    // The channel resistor holds the channel's mean at 0 V, so the coupler
    // takes a DC offset and the branch swings about a shifted tank voltage.
    // Bisection on that shift, since the mean channel voltage rises with it.
    function automatic real balance(input integer row, input real amplitude,
                                    input real v2_re, input real v2_im);
        integer k;
        integer pass;
        real low;
        real high;
        real middle;
        real mean;
        begin
            low  = -amplitude;
            high =  amplitude;
            for (pass = 0; pass < PASSES; pass++) begin
                middle = 0.5 * (low + high);
                mean = 0.0;
                for (k = 0; k < STEPS; k++)
                    mean += channel_at(row, node_voltage(2.0 * PI * (k + 0.5) / STEPS,
                                                         middle, amplitude, v2_re, v2_im));
                if (mean > 0.0) high = middle;
                else            low  = middle;
            end
            balance = 0.5 * (low + high);
        end
    endfunction

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    localparam integer NAMES = 15;

    string  path;
    string  name;
    real    values [0:MAX_POINTS];
    integer count;
    bit     seen   [0:NAMES-1];

    function automatic string name_of(input integer index);
        case (index)
            0: name_of = "inductance";
            1: name_of = "inductor_q";
            2: name_of = "c_fixed";
            3: name_of = "c_load";
            4: name_of = "c_bit";
            5: name_of = "swing";
            6: name_of = "pair_v";
            7: name_of = "pair_c";
            8: name_of = "varactor_v";
            9: name_of = "varactor_c";
            10: name_of = "varactor_u";
            11: name_of = "pair_i";
            12: name_of = "common_f";
            13: name_of = "common_r";
            14: name_of = "common_x";
            default: name_of = "";
        endcase
    endfunction

    // A word that $sscanf reads only in part (1.2x) or not at all is an error
    task automatic take_word(input string word);
        real   value;
        string rest;
        begin
            if (name.len() == 0) begin
                name = word;
            end else begin
                if ($sscanf(word, "%f%s", value, rest) != 1 || value != value)
                    $fatal(1, "lo_vco: %s: %s is not a number", name, word);
                if (count > MAX_POINTS)
                    $fatal(1, "lo_vco: %s has too many values", name);
                values[count] = value;
                count++;
            end
        end
    endtask

    // name and values of one line up to a # comment
    task automatic split(input string line);
        string word;
        byte   c;
        integer k;
        begin
            name  = "";
            count = 0;
            word  = "";
            for (k = 0; k <= line.len(); k++) begin
                c = (k < line.len()) ? line[k] : 8'd32;
                if (c == "#" || c <= 8'd32) begin
                    if (word.len() > 0) take_word(word);
                    word = "";
                    if (c == "#") break;
                end else begin
                    word = {word, line.substr(k, k)};
                end
            end
        end
    endtask

    task automatic expect_count(input integer got, input integer want);
        if (got != want)
            $fatal(1, "lo_vco: %s has %0d values, needs %0d", name, got, want);
    endtask

    task automatic check_points(input integer axis, input integer first);
        begin
            if (count - first < 2)
                $fatal(1, "lo_vco: %s has %0d values", name, count - first);
            if (points[axis] != 0) expect_count(count - first, points[axis]);
            points[axis] = count - first;
        end
    endtask

    task automatic read_curve(input integer index, input integer axis,
                              input integer first);
        integer k;
        begin
            check_points(axis, first);
            for (k = 0; k < points[axis]; k++) begin
                if (index < 0)               grid[axis][k] = values[first + k];
                else if (index > MAX_ROWS)   channel[index - MAX_ROWS][k] = values[first + k];
                else                         curve[index][k] = values[first + k];
            end
        end
    endtask

    task automatic read_drain;
        integer k;
        begin
            check_points(0, 0);
            for (k = 0; k < points[0]; k++) drain[k] = values[k];
        end
    endtask

    // one common-mode row: the code, then R or X at each common_f point
    task automatic read_common(input integer part);
        integer k;
        integer index;
        begin
            index = $rtoi(values[0]);
            if (count < 1 || values[0] != index || index < 0 || index >= CODES)
                $fatal(1, "lo_vco: %s row needs a code from 0 to %0d first",
                       name, CODES - 1);
            if (common_seen[part][index])
                $fatal(1, "lo_vco: %s row of code %0d given twice", name, index);
            common_seen[part][index] = 1'b1;
            check_points(2, 1);
            for (k = 0; k < points[2]; k++) begin
                if (part) common_x[index][k] = values[1 + k];
                else      common_r[index][k] = values[1 + k];
            end
        end
    endtask

    task automatic read_parameters;
        integer file;
        integer status;
        integer k;
        integer known;
        string  line;
        begin
            if (!$value$plusargs("vco_params=%s", path))
                $fatal(1, "lo_vco: no +vco_params=FILE given");
            file = $fopen(path, "r");
            if (file == 0)
                $fatal(1, "lo_vco: cannot open %s", path);

            points[0] = 0;
            points[1] = 0;
            points[2] = 0;
            for (k = 0; k < CODES; k++) begin
                common_seen[0][k] = 1'b0;
                common_seen[1][k] = 1'b0;
            end
            var_rows  = 0;
            u_rows    = 0;
            for (k = 0; k < NAMES; k++) seen[k] = 1'b0;

            while (!$feof(file)) begin
                line = "";
                status = $fgets(line, file);
                if (status == 0) break;
                split(line);
                if (name.len() == 0) continue;

                known = -1;
                for (k = 0; k < NAMES; k++)
                    if (name == name_of(k)) known = k;
                if (known < 0)
                    $fatal(1, "lo_vco: unknown parameter %s in %s", name, path);
                if (seen[known] && known != 9 && known != 10 && known != 13 && known != 14)
                    $fatal(1, "lo_vco: %s given twice in %s", name, path);
                seen[known] = 1'b1;

                case (known)
                    0: begin expect_count(count, 1); inductance = values[0]; end
                    1: begin expect_count(count, 1); inductor_q = values[0]; end
                    2: begin expect_count(count, 1); c_fixed    = values[0]; end
                    3: begin expect_count(count, 1); c_load     = values[0]; end
                    4: begin
                        expect_count(count, 3);
                        for (k = 0; k < 3; k++) c_bit[k] = values[k];
                    end
                    5: begin
                        expect_count(count, CODES);
                        for (k = 0; k < CODES; k++) swing[k] = values[k];
                    end
                    6: read_curve(-1, 0, 0);
                    7: read_curve(0, 0, 0);
                    8: read_curve(-1, 1, 0);
                    9: begin
                        if (var_rows == MAX_ROWS)
                            $fatal(1, "lo_vco: more than %0d varactor_c rows", MAX_ROWS);
                        var_rows++;
                        var_vtune[var_rows] = values[0];
                        read_curve(var_rows, 1, 1);
                    end
                    10: begin
                        if (u_rows == MAX_ROWS)
                            $fatal(1, "lo_vco: more than %0d varactor_u rows", MAX_ROWS);
                        u_rows++;
                        var_u_vt[u_rows] = values[0];
                        read_curve(MAX_ROWS + u_rows, 1, 1);
                    end
                    11: read_drain;
                    12: read_curve(-1, 2, 0);
                    13: read_common(0);
                    14: read_common(1);
                endcase
            end
            $fclose(file);
            check_parameters;
        end
    endtask

    task automatic check_rising(input integer axis, input string name);
        integer k;
        begin
            for (k = 1; k < points[axis]; k++)
                if (grid[axis][k] <= grid[axis][k-1])
                    $fatal(1, "lo_vco: %s does not rise", name);
            if (grid[axis][0] >= 0.0 || grid[axis][points[axis]-1] <= 0.0)
                $fatal(1, "lo_vco: %s must span both sides of zero", name);
        end
    endtask

    task automatic check_parameters;
        integer k;
        begin
            for (k = 0; k < NAMES; k++)
                if (!seen[k])
                    $fatal(1, "lo_vco: %s missing from %s", name_of(k), path);

            if (inductance <= 0.0 || inductor_q <= 0.0 || c_fixed <= 0.0 || c_load < 0.0)
                $fatal(1, "lo_vco: inductance, inductor_q and c_fixed must be positive");
            for (k = 0; k < 3; k++)
                if (c_bit[k] <= 0.0)
                    $fatal(1, "lo_vco: c_bit must be positive");

            check_rising(0, "pair_v");
            check_rising(1, "varactor_v");
            for (k = 1; k < points[2]; k++)
                if (grid[2][k] <= grid[2][k-1])
                    $fatal(1, "lo_vco: common_f does not rise");
            if (grid[2][0] <= 0.0)
                $fatal(1, "lo_vco: common_f must be positive");
            for (k = 0; k < CODES; k++)
                if (!common_seen[0][k] || !common_seen[1][k])
                    $fatal(1, "lo_vco: common_r or common_x row of code %0d missing", k);
            if (var_rows < 2)
                $fatal(1, "lo_vco: needs at least two varactor_c rows");
            for (k = 2; k <= var_rows; k++)
                if (var_vtune[k] <= var_vtune[k-1])
                    $fatal(1, "lo_vco: varactor_c rows must rise in vtune");
            if (u_rows != var_rows)
                $fatal(1, "lo_vco: %0d varactor_u rows for %0d varactor_c rows",
                       u_rows, var_rows);
            for (k = 1; k <= var_rows; k++)
                if (var_u_vt[k] != var_vtune[k])
                    $fatal(1, "lo_vco: varactor_u row %0d is not at the vtune of varactor_c", k);

            // the swing must stay inside both C-V sweeps
            for (k = 0; k < CODES; k++)
                if (swing[k] <= 0.0 || swing[k] > -grid[0][0]
                        || swing[k] > grid[0][points[0]-1]
                        || swing[k] > -grid[1][0] || swing[k] > grid[1][points[1]-1])
                    $fatal(1, "lo_vco: swing %g V of code %0d is not inside the C-V sweeps",
                           swing[k], k);
        end
    endtask

    // ------------------------------------------------------------------------
    // Tank equations
    // ------------------------------------------------------------------------

    task automatic prepare;
        integer row;
        integer k;
        begin
            loss_rate = 2.0 * PI * F_QUALITY / inductor_q;
            for (k = 0; k < CODES; k++) begin
                harmonic[0][k] = first_harmonic(0, 0, 0.0, swing[k], 0.0, 0.0);
                drain_second[k] = drain_harmonic(swing[k]);
            end
            for (row = 1; row <= var_rows; row++)
                for (k = 0; k < CODES; k++)
                    known[row][k] = 1'b0;
        end
    endtask

    function automatic real fixed_part(input logic [2:0] bits);
        fixed_part = c_fixed + c_load
                     + (bits[0] ? c_bit[0] : 0.0)
                     + (bits[1] ? c_bit[1] : 0.0)
                     + (bits[2] ? c_bit[2] : 0.0);
    endfunction

    // Series R-L across C/2 resonates at w^2 = 2/(L C) - (R/L)^2. The
    // series R is taken from Q at F_QUALITY, so Q itself scales with f.
    function automatic real resonance(input real capacitance);
        resonance = $sqrt(2.0 / (inductance * capacitance) - loss_rate ** 2)
                    / (2.0 * PI);
    endfunction

    // One varactor row at one code. The pair's even-order drain current and
    // the varactor's own second-harmonic current flow into both nodes alike,
    // so V2 = -Zcm(2 f) (I_pair + I_varactor) sits on each node. f is the
    // frequency without V2, since Zcm moves little over the shift it makes.
    // Rows are reduced when first needed, because the channel balance is
    // slow in an event simulator.
    function automatic real row_harmonic(input integer row, input integer index);
        logic [2:0] bits;
        real amplitude;
        real centre;
        real plain;
        real omega;
        real current_re;
        real current_im;
        real z_re;
        real z_im;
        real v2_re;
        real v2_im;
        begin
            if (!known[row][index]) begin
                bits      = index;
                amplitude = swing[index];
                centre    = balance(row, amplitude, 0.0, 0.0);
                plain     = first_harmonic(row, 1, centre, amplitude, 0.0, 0.0);
                omega     = 2.0 * PI * resonance(fixed_part(bits) + plain
                                                 + harmonic[0][index]);

                current_re = drain_second[index];
                current_im = second_current(row, 1, centre, amplitude, omega);
                z_re       = common_at(0, index, omega / PI);
                z_im       = common_at(1, index, omega / PI);
                v2_re      = -(z_re * current_re - z_im * current_im);
                v2_im      = -(z_re * current_im + z_im * current_re);

                centre = balance(row, amplitude, v2_re, v2_im);
                harmonic[row][index] = first_harmonic(row, 1, centre, amplitude,
                                                      v2_re, v2_im);
                known[row][index] = 1'b1;
            end
            row_harmonic = harmonic[row][index];
        end
    endfunction

    // first-harmonic varactor branch capacitance at one code, linear in vtune
    function automatic real varactor_at(input integer index, input real v);
        integer row;
        real    t;
        begin
            if (v < var_vtune[1] - 1e-9 || v > var_vtune[var_rows] + 1e-9)
                $fatal(1, "lo_vco: vtune %g V outside the table (%g to %g V)",
                       v, var_vtune[1], var_vtune[var_rows]);
            row = 2;
            while (row < var_rows && v > var_vtune[row]) row++;
            t = (v - var_vtune[row-1]) / (var_vtune[row] - var_vtune[row-1]);
            varactor_at = row_harmonic(row - 1, index)
                          + t * (row_harmonic(row, index) - row_harmonic(row - 1, index));
        end
    endfunction

    function automatic real node_capacitance(input logic [2:0] bits, input real v);
        integer index;
        begin
            index = bits;
            node_capacitance = fixed_part(bits) + varactor_at(index, v)
                               + harmonic[0][index];
        end
    endfunction

    function automatic real frequency(input logic [2:0] bits, input real v);
        frequency = resonance(node_capacitance(bits, v));
    endfunction

    initial begin
        f_vco = 0.0;
        read_parameters;
        prepare;
        ready = 1'b1;
    end

    always @(en, code, vtune, ready) begin
        if (!ready || en !== 1'b1)
            f_vco = 0.0;
        else if ($isunknown(code))
            $fatal(1, "lo_vco: code is unknown while en is high");
        else
            f_vco = frequency(code, vtune);
    end

    // ------------------------------------------------------------------------
    // Divider outputs
    // ------------------------------------------------------------------------

    // Each step is a quarter LO period, half a VCO period. One phase is high
    // in each step, and div16 toggles every sixteen steps.
    integer quarter;

    task automatic drive(input integer step);
        begin
            lo_i_p = (step % 4 == 0);
            lo_q_p = (step % 4 == 1);
            lo_i_n = (step % 4 == 2);
            lo_q_n = (step % 4 == 3);
            div16  = (step < QUARTERS / 2);
        end
    endtask

    task automatic hold_low;
        begin
            {lo_i_p, lo_q_p, lo_i_n, lo_q_n, div16} = 5'b0;
        end
    endtask

    initial hold_low;

    always begin : running
        wait (en === 1'b1 && ready && f_vco > 0.0);
        quarter = 0;
        while (en === 1'b1) begin
            drive(quarter);
            #(0.5e9 / f_vco);
            quarter = (quarter + 1) % QUARTERS;
        end
        hold_low;
    end

    // en low stops the outputs at once, not at the end of a step
    always @(en) begin
        if (en !== 1'b1) begin
            disable running;
            hold_low;
        end
    end

endmodule
