// Real-number model of the kenit channel: splitter gains, squarer table, integrator, follower and the RTL sequencer.
`timescale 1ns / 1ps

module kenit_analog #(
    parameter real STEP_NS = 0.5  // integration step
) (
    input  real  vin,         // echo at the bench source, before the 1 kohm
    input  logic init_split,  // init, dump and null move no equation of the model
    input  logic init_bias,
    input  logic dump,
    input  logic null_sink,
    input  logic rst_int,
    input  logic intg,
    output real  vout
);

    // PARAMETERS
    string corner;
    real gain_pos, gain_neg, k, cout, vcm;
    real grid[];                  // squarer gate voltages, the same for vpos and vneg
    real currents[];              // squarer current, row vpos, column vneg
    real residual_v[], residual_i[];
    real follower_in[], follower_out[];
    real table_origin, k_dc;

    real vpos, vneg, isq, ires;
    real vint;                    // integrating node
    real vint_last;

    // TOKEN READER
    integer file;
    string path;

    function automatic bit is_digit(input byte c);
        return c >= "0" && c <= "9";
    endfunction

    function automatic bit is_number(input string token);
        int i, n;
        bit mantissa, exponent;
        i = 0;
        n = token.len();
        mantissa = 0;
        if (i < n && (token[i] == "+" || token[i] == "-")) i++;
        while (i < n && is_digit(token[i])) begin i++; mantissa = 1; end
        if (i < n && token[i] == ".") begin
            i++;
            while (i < n && is_digit(token[i])) begin i++; mantissa = 1; end
        end
        if (!mantissa) return 0;
        if (i < n && (token[i] == "e" || token[i] == "E")) begin
            i++;
            exponent = 0;
            if (i < n && (token[i] == "+" || token[i] == "-")) i++;
            while (i < n && is_digit(token[i])) begin i++; exponent = 1; end
            if (!exponent) return 0;
        end
        return i == n;
    endfunction

    task automatic next_token(input string what, output string token);
        if ($fscanf(file, "%s", token) != 1)
            $fatal(1, "kenit_analog: %s: the file ends before %s", path, what);
    endtask

    task automatic next_number(input string what, output real value);
        string token;
        next_token(what, token);
        if (!is_number(token))
            $fatal(1, "kenit_analog: %s: '%s' is not a number (%s)", path, token, what);
        void'($sscanf(token, "%g", value));
    endtask

    task automatic next_count(input string key, output int count);
        string token;
        next_token({"the size of ", key}, token);
        if (token.len() > 6)
            $fatal(1, "kenit_analog: %s: '%s' is not a table size (%s)", path, token, key);
        for (int i = 0; i < token.len(); i++)
            if (!is_digit(token[i]))
                $fatal(1, "kenit_analog: %s: '%s' is not a table size (%s)", path, token, key);
        count = token.atoi();
        if (count < 2)
            $fatal(1, "kenit_analog: %s: %s needs at least two points", path, key);
    endtask

    task automatic check_increasing(input string key, input real axis[]);
        for (int i = 1; i < axis.size(); i++)
            if (!(axis[i] > axis[i-1]))
                $fatal(1, "kenit_analog: %s: %s axis does not increase at point %0d", path, key, i);
    endtask

    task automatic read_parameters();
        string key;
        int i, n;
        real value;
        bit seen_corner, seen_gain_pos, seen_gain_neg, seen_k, seen_cout, seen_vcm;
        bit seen_squarer, seen_residual, seen_follower;

        if (!$value$plusargs("kenit_params=%s", path))
            $fatal(1, "kenit_analog: no parameter file, +kenit_params=FILE is missing");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "kenit_analog: cannot open the parameter file %s", path);

        seen_corner = 0;
        seen_gain_pos = 0;
        seen_gain_neg = 0;
        seen_k = 0;
        seen_cout = 0;
        seen_vcm = 0;
        seen_squarer = 0;
        seen_residual = 0;
        seen_follower = 0;
        // Table values go through a scalar, because Icarus 13 writes a task's output argument into the
        // wrong element of a dynamic array.
        while ($fscanf(file, "%s", key) == 1) begin
            if (key == "corner") begin
                if (seen_corner) $fatal(1, "kenit_analog: %s: corner given twice", path);
                seen_corner = 1;
                next_token("the corner name", corner);
            end else if (key == "gain_pos") begin
                if (seen_gain_pos) $fatal(1, "kenit_analog: %s: gain_pos given twice", path);
                seen_gain_pos = 1;
                next_number("gain_pos", gain_pos);
            end else if (key == "gain_neg") begin
                if (seen_gain_neg) $fatal(1, "kenit_analog: %s: gain_neg given twice", path);
                seen_gain_neg = 1;
                next_number("gain_neg", gain_neg);
            end else if (key == "k") begin
                if (seen_k) $fatal(1, "kenit_analog: %s: k given twice", path);
                seen_k = 1;
                next_number("k", k);
            end else if (key == "cout") begin
                if (seen_cout) $fatal(1, "kenit_analog: %s: cout given twice", path);
                seen_cout = 1;
                next_number("cout", cout);
            end else if (key == "vcm") begin
                if (seen_vcm) $fatal(1, "kenit_analog: %s: vcm given twice", path);
                seen_vcm = 1;
                next_number("vcm", vcm);
            end else if (key == "squarer") begin
                if (seen_squarer) $fatal(1, "kenit_analog: %s: squarer given twice", path);
                seen_squarer = 1;
                next_count("squarer", n);
                grid = new[n];
                currents = new[n * n];
                for (i = 0; i < n; i++) begin
                    next_number("a squarer grid point", value);
                    grid[i] = value;
                end
                for (i = 0; i < n * n; i++) begin
                    next_number("a squarer current", value);
                    currents[i] = value;
                end
            end else if (key == "residual") begin
                if (seen_residual) $fatal(1, "kenit_analog: %s: residual given twice", path);
                seen_residual = 1;
                next_count("residual", n);
                residual_v = new[n];
                residual_i = new[n];
                for (i = 0; i < n; i++) begin
                    next_number("a residual voltage", value);
                    residual_v[i] = value;
                    next_number("a residual current", value);
                    residual_i[i] = value;
                end
            end else if (key == "follower") begin
                if (seen_follower) $fatal(1, "kenit_analog: %s: follower given twice", path);
                seen_follower = 1;
                next_count("follower", n);
                follower_in = new[n];
                follower_out = new[n];
                for (i = 0; i < n; i++) begin
                    next_number("a follower input", value);
                    follower_in[i] = value;
                    next_number("a follower output", value);
                    follower_out[i] = value;
                end
            end else begin
                $fatal(1, "kenit_analog: %s: unknown key '%s'", path, key);
            end
        end
        $fclose(file);

        if (!seen_corner)   $fatal(1, "kenit_analog: %s: corner is missing", path);
        if (!seen_gain_pos) $fatal(1, "kenit_analog: %s: gain_pos is missing", path);
        if (!seen_gain_neg) $fatal(1, "kenit_analog: %s: gain_neg is missing", path);
        if (!seen_k)        $fatal(1, "kenit_analog: %s: k is missing", path);
        if (!seen_cout)     $fatal(1, "kenit_analog: %s: cout is missing", path);
        if (!seen_vcm)      $fatal(1, "kenit_analog: %s: vcm is missing", path);
        if (!seen_squarer)  $fatal(1, "kenit_analog: %s: squarer is missing", path);
        if (!seen_residual) $fatal(1, "kenit_analog: %s: residual is missing", path);
        if (!seen_follower) $fatal(1, "kenit_analog: %s: follower is missing", path);
    endtask

    // TABLE LOOK-UP
    // Every input moves by much less than a segment in one step, so each search starts from the segment
    // found last. The axes are not passed as arguments, because Icarus copies a dynamic array at every call.
    // A point outside an axis takes the end segment and is clamped.
    int vpos_cell = 0, vneg_cell = 0, residual_cell = 0, follower_cell = 0;

    function int grid_segment(input real x, input int start);
        int i;
        i = start;
        while (i > 0 && x < grid[i]) i--;
        while (i < grid.size() - 2 && x >= grid[i+1]) i++;
        return i;
    endfunction

    function real clamp_fraction(input real f);
        return f < 0.0 ? 0.0 : f > 1.0 ? 1.0 : f;
    endfunction

    // Bilinear on the grid
    function real squarer_table(input real vp, input real vn);
        int i, j, n;
        real u, w;
        n = grid.size();
        i = grid_segment(vp, vpos_cell);
        j = grid_segment(vn, vneg_cell);
        vpos_cell = i;
        vneg_cell = j;
        u = clamp_fraction((vp - grid[i]) / (grid[i+1] - grid[i]));
        w = clamp_fraction((vn - grid[j]) / (grid[j+1] - grid[j]));
        return (1.0 - u) * (1.0 - w) * currents[i*n + j] + u * (1.0 - w) * currents[(i+1)*n + j]
               + (1.0 - u) * w * currents[i*n + j + 1] + u * w * currents[(i+1)*n + j + 1];
    endfunction

    function real residual(input real v);
        int i;
        real f;
        i = residual_cell;
        while (i > 0 && v < residual_v[i]) i--;
        while (i < residual_v.size() - 2 && v >= residual_v[i+1]) i++;
        residual_cell = i;
        f = clamp_fraction((v - residual_v[i]) / (residual_v[i+1] - residual_v[i]));
        return residual_i[i] + f * (residual_i[i+1] - residual_i[i]);
    endfunction

    function real follower(input real v);
        int i;
        real f;
        i = follower_cell;
        while (i > 0 && v < follower_in[i]) i--;
        while (i < follower_in.size() - 2 && v >= follower_in[i+1]) i++;
        follower_cell = i;
        f = clamp_fraction((v - follower_in[i]) / (follower_in[i+1] - follower_in[i]));
        return follower_out[i] + f * (follower_out[i+1] - follower_out[i]);
    endfunction

    // SQUARER NORMALISATION
    task automatic check_tables();
        int n, zero;
        real d;
        n = grid.size();
        zero = n / 2;
        check_increasing("squarer", grid);
        check_increasing("residual", residual_v);
        check_increasing("follower", follower_in);
        if (n % 2 == 0 || grid[zero] != 0.0)
            $fatal(1, "kenit_analog: %s: the squarer grid does not have 0 at its centre", path);
        for (int i = 0; i < zero; i++)
            if (grid[i] + grid[n-1-i] > 1e-9 * grid[n-1] || grid[i] + grid[n-1-i] < -1e-9 * grid[n-1])
                $fatal(1, "kenit_analog: %s: the squarer grid is not symmetric about 0", path);
        if (!(gain_pos > 0.0 && gain_neg > 0.0 && k > 0.0 && cout > 0.0))
            $fatal(1, "kenit_analog: %s: gain_pos, gain_neg, k and cout must be positive", path);

        d = grid[zero+1];
        table_origin = currents[zero*n + zero];
        k_dc = (currents[(zero+1)*n + zero-1] + currents[(zero-1)*n + zero+1] - 2.0 * table_origin) / (2.0 * d * d);
        if (!(k_dc > 0.0))
            $fatal(1, "kenit_analog: %s: the squarer table has no positive curvature at the origin", path);
    endtask

    // INTEGRATION
    // Forward Euler on a fixed step: the current taken at each sample is held for the whole step. The
    // samples sit half a step off the step grid, so they never coincide with a bench update of vin on that
    // grid or, at the default step, with a clock edge on a whole nanosecond.
    initial begin
        read_parameters();
        check_tables();
        vint = vcm;
        vint_last = vint;
        vout = follower(vint);
        isq = 0.0;
        ires = 0.0;

        #(STEP_NS / 2.0);
        forever begin
            if (rst_int) begin
                vint = vcm;
            end else if (intg) begin
                vpos = gain_pos * vin;
                vneg = -gain_neg * vin;
                isq = vin == 0.0 ? 0.0 : k / k_dc * (squarer_table(vpos, vneg) - table_origin);  // no look-up at zero input
                ires = residual(vint);
                vint = vint + (isq + ires) * STEP_NS * 1e-9 / cout;
            end
            if (vint != vint_last) vout = follower(vint);
            vint_last = vint;
            #(STEP_NS);
        end
    end

endmodule


module kenit_model #(
    parameter longint CLK_HZ = 10_000_000,
    parameter real STEP_NS = 0.5
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  real  vin,
    output real  vout,
    output logic hold,
    output logic ref_window,
    output logic done
);

    logic init_split, init_bias, dump, null_sink, rst_int, intg;

    sequencer #(.CLK_HZ(CLK_HZ)) control (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .init_split(init_split),
        .init_bias(init_bias),
        .dump(dump),
        .null_sink(null_sink),
        .rst_int(rst_int),
        .intg(intg),
        .hold(hold),
        .ref_window(ref_window),
        .done(done)
    );

    kenit_analog #(.STEP_NS(STEP_NS)) analog (
        .vin(vin),
        .init_split(init_split),
        .init_bias(init_bias),
        .dump(dump),
        .null_sink(null_sink),
        .rst_int(rst_int),
        .intg(intg),
        .vout(vout)
    );

endmodule
