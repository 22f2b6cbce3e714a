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
    // vtune. Grid 0 is pair_v, grid 1 is varactor_v. channel holds the
    // varactor channel voltage at each point of varactor_v.
    real    inductance;
    real    inductor_q;
    real    c_fixed;
    real    c_load;
    real    c_bit     [0:2];
    real    swing     [0:CODES-1];
    real    grid      [0:1][0:MAX_POINTS-1];
    integer points    [0:1];
    real    curve     [0:MAX_ROWS][0:MAX_POINTS-1];
    real    channel   [1:MAX_ROWS][0:MAX_POINTS-1];
    real    var_vtune [1:MAX_ROWS];
    real    var_u_vt  [1:MAX_ROWS];
    integer var_rows;
    integer u_rows;

    // first-harmonic capacitance of each curve at each code's swing
    real    harmonic  [0:MAX_ROWS][0:CODES-1];
    bit     known     [0:MAX_ROWS][0:CODES-1];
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

    // Small-signal C-V weighted by 2 sin^2 over one cycle of
    // v = centre + a cos(theta). This is the exact first-harmonic charge of a
    // nonlinear capacitor driven by a sine, so a constant C returns itself.
    function automatic real first_harmonic(input integer index, input integer axis,
                                           input real centre, input real amplitude);
        integer k;
        real theta;
        real total;
        begin
            total = 0.0;
            for (k = 0; k < STEPS; k++) begin
                theta = 2.0 * PI * (k + 0.5) / STEPS;
                total += curve_at(index, axis, centre + amplitude * $cos(theta))
                         * $sin(theta) ** 2;
            end
            first_harmonic = 2.0 * total / STEPS;
        end
    endfunction

    // The channel resistor holds the channel's mean at 0 V, so the coupler
    // takes a DC offset and the branch swings about a shifted tank voltage.
    // Bisection on that shift, since the mean channel voltage rises with it.
    function automatic real balance(input integer row, input real amplitude);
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
                    mean += channel_at(row, middle
                                       + amplitude * $cos(2.0 * PI * (k + 0.5) / STEPS));
                if (mean > 0.0) high = middle;
                else            low  = middle;
            end
            balance = 0.5 * (low + high);
        end
    endfunction

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    localparam integer NAMES = 11;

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

    task automatic read_curve(input integer index, input integer axis,
                              input integer first);
        integer k;
        begin
            if (count - first < 2)
                $fatal(1, "lo_vco: %s has %0d values", name, count - first);
            if (points[axis] != 0) expect_count(count - first, points[axis]);
            points[axis] = count - first;
            for (k = 0; k < points[axis]; k++) begin
                if (index < 0)               grid[axis][k] = values[first + k];
                else if (index > MAX_ROWS)   channel[index - MAX_ROWS][k] = values[first + k];
                else                         curve[index][k] = values[first + k];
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
                if (seen[known] && known < 9)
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
            for (k = 0; k < CODES; k++)
                harmonic[0][k] = first_harmonic(0, 0, 0.0, swing[k]);
            for (row = 1; row <= var_rows; row++)
                for (k = 0; k < CODES; k++)
                    known[row][k] = 1'b0;
        end
    endtask

    // Varactor rows are reduced when first needed, and once for each swing
    // value, because the channel balance is slow in an event simulator.
    function automatic real row_harmonic(input integer row, input integer index);
        integer k;
        begin
            if (!known[row][index]) begin
                for (k = 0; k < CODES; k++)
                    if (known[row][k] && swing[k] == swing[index]) begin
                        harmonic[row][index] = harmonic[row][k];
                        known[row][index] = 1'b1;
                    end
                if (!known[row][index]) begin
                    harmonic[row][index] = first_harmonic(row, 1,
                                                          balance(row, swing[index]),
                                                          swing[index]);
                    known[row][index] = 1'b1;
                end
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
            node_capacitance = c_fixed + c_load
                               + (bits[0] ? c_bit[0] : 0.0)
                               + (bits[1] ? c_bit[1] : 0.0)
                               + (bits[2] ? c_bit[2] : 0.0)
                               + varactor_at(index, v)
                               + harmonic[0][index];
        end
    endfunction

    // Series R-L across C/2 resonates at w^2 = 2/(L C) - (R/L)^2. The
    // series R is taken from Q at F_QUALITY, so Q itself scales with f.
    function automatic real frequency(input logic [2:0] bits, input real v);
        frequency = $sqrt(2.0 / (inductance * node_capacitance(bits, v))
                          - loss_rate ** 2) / (2.0 * PI);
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
