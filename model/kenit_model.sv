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
    input  logic pd,          // vcm_rst, the integrating node and VOUT pulled to VSS
    output real  vout
);

    // PARAMETERS
    string corner;
    real gain_pos, gain_neg, k, k_table, quartic, cout, vcm;
    real sq_vd[];                 // squarer differential axis, vd = (vpos - vneg)/2 at the Cc plates
    real sq_vc[];                 // squarer common-mode axis, vc = (vpos + vneg)/2
    real sq_i[];                  // current into the integrating node, row vc, column vd
    // Ires against vint, the follower's output against its input and K's ratio to its value at vcm against
    // vint, kept as three piecewise-linear lines in one store, each from line_first to line_last
    localparam int RESIDUAL = 0, FOLLOWER = 1, K_NODE = 2;
    real line_x[], line_y[];
    int line_first[3], line_last[3], line_cell[3];
    real table_origin;            // T(0, 0), the current that the null takes away

    real vpos, vneg, vd, vc, isq, ires;
    real vint;                    // integrating node
    real vint_last;
    logic vout_held = 1'b0;       // VOUT pulled to VSS on the last step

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
        int i, n, m;
        real value;
        int which;
        string given[$];
        string keys[12];

        if (!$value$plusargs("kenit_params=%s", path))
            $fatal(1, "kenit_analog: no parameter file, +kenit_params=FILE is missing");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "kenit_analog: cannot open the parameter file %s", path);

        // Table values go through a scalar, because Icarus 13 writes a task's output argument into the
        // wrong element of a dynamic array.
        while ($fscanf(file, "%s", key) == 1) begin
            foreach (given[i])
                if (given[i] == key) $fatal(1, "kenit_analog: %s: %s given twice", path, key);
            given.push_back(key);
            if (key == "corner") begin
                next_token("the corner name", corner);
            end else if (key == "gain_pos" || key == "gain_neg" || key == "k" || key == "k_table" || key == "quartic"
                         || key == "cout" || key == "vcm") begin
                next_number(key, value);
                // Icarus compares strings in a case statement as bit vectors, so this is an if chain
                if (key == "gain_pos") gain_pos = value;
                else if (key == "gain_neg") gain_neg = value;
                else if (key == "k") k = value;
                else if (key == "k_table") k_table = value;
                else if (key == "quartic") quartic = value;
                else if (key == "cout") cout = value;
                else vcm = value;
            end else if (key == "squarer") begin
                next_count("the squarer's vd axis", n);
                sq_vd = new[n];
                for (i = 0; i < n; i++) begin
                    next_number("a squarer vd point", value);
                    sq_vd[i] = value;
                end
                next_count("the squarer's vc axis", m);
                sq_vc = new[m];
                for (i = 0; i < m; i++) begin
                    next_number("a squarer vc point", value);
                    sq_vc[i] = value;
                end
                sq_i = new[n * m];
                for (i = 0; i < n * m; i++) begin
                    next_number("a squarer current", value);
                    sq_i[i] = value;
                end
            end else if (key == "residual" || key == "follower" || key == "k_node") begin
                which = key == "residual" ? RESIDUAL : key == "follower" ? FOLLOWER : K_NODE;
                next_count(key, n);
                m = line_x.size();
                line_x = new[m + n](line_x);
                line_y = new[m + n](line_y);
                for (i = 0; i < n; i++) begin
                    next_number({"a ", key, " abscissa"}, value);
                    line_x[m + i] = value;
                    next_number({"a ", key, " value"}, value);
                    line_y[m + i] = value;
                end
                line_first[which] = m;
                line_last[which] = m + n - 1;
                line_cell[which] = m;
            end else begin
                $fatal(1, "kenit_analog: %s: unknown key '%s'", path, key);
            end
        end
        $fclose(file);

        keys = '{"corner", "gain_pos", "gain_neg", "k", "k_table", "quartic", "cout", "vcm", "squarer", "residual",
                 "follower", "k_node"};
        foreach (keys[j]) begin
            bit found;
            found = 0;
            foreach (given[i])
                if (given[i] == keys[j]) found = 1;
            if (!found) $fatal(1, "kenit_analog: %s: %s is missing", path, keys[j]);
        end
    endtask

    // TABLE LOOK-UP
    // Every input moves by much less than a segment in one step, so each search starts from the segment
    // found last. The axes are not passed as arguments, because Icarus copies a dynamic array at every call.
    // A point outside an axis takes the end segment and is clamped.
    int vd_cell = 0, vc_cell = 0;

    function real clamp_fraction(input real f);
        return f < 0.0 ? 0.0 : f > 1.0 ? 1.0 : f;
    endfunction

    // One row of the squarer along vd: a cubic Hermite segment whose end slopes are the central
    // differences of the neighbouring points (Catmull-Rom on the uniform axis), so a square law is
    // reproduced exactly between the points; past either end the row is extended by its last chord.
    function real squarer_row(input int row, input int i, input real t);
        int n;
        real p0, p1, p2, p3, m1, m2;
        n = sq_vd.size();
        p1 = sq_i[row*n + i];
        p2 = sq_i[row*n + i + 1];
        p0 = i > 0 ? sq_i[row*n + i - 1] : 2.0 * p1 - p2;
        p3 = i + 2 < n ? sq_i[row*n + i + 2] : 2.0 * p2 - p1;
        m1 = (p2 - p0) / 2.0;
        m2 = (p3 - p1) / 2.0;
        return (2.0*t*t*t - 3.0*t*t + 1.0) * p1 + (t*t*t - 2.0*t*t + t) * m1
               + (-2.0*t*t*t + 3.0*t*t) * p2 + (t*t*t - t*t) * m2;
    endfunction

    // T(vd, vc): cubic along vd, linear along vc
    function real squarer_table(input real x, input real y);
        int i, j;
        real t, w;
        i = vd_cell;
        while (i > 0 && x < sq_vd[i]) i--;
        while (i < sq_vd.size() - 2 && x >= sq_vd[i+1]) i++;
        vd_cell = i;
        j = vc_cell;
        while (j > 0 && y < sq_vc[j]) j--;
        while (j < sq_vc.size() - 2 && y >= sq_vc[j+1]) j++;
        vc_cell = j;
        t = clamp_fraction((x - sq_vd[i]) / (sq_vd[i+1] - sq_vd[i]));
        w = clamp_fraction((y - sq_vc[j]) / (sq_vc[j+1] - sq_vc[j]));
        return (1.0 - w) * squarer_row(j, i, t) + w * squarer_row(j + 1, i, t);
    endfunction

    function real line(input int which, input real v);
        int i;
        real f;
        i = line_cell[which];
        while (i > line_first[which] && v < line_x[i]) i--;
        while (i < line_last[which] - 1 && v >= line_x[i+1]) i++;
        line_cell[which] = i;
        f = clamp_fraction((v - line_x[i]) / (line_x[i+1] - line_x[i]));
        return line_y[i] + f * (line_y[i+1] - line_y[i]);
    endfunction

    function real residual(input real v);
        return line(RESIDUAL, v);
    endfunction

    function real follower(input real v);
        return line(FOLLOWER, v);
    endfunction

    function real k_ratio(input real v);
        return line(K_NODE, v);
    endfunction

    // TABLE CHECKS AND THE ORIGIN
    task automatic check_tables();
        int n, zero, origin_row;
        real h;
        n = sq_vd.size();
        zero = n / 2;
        check_increasing("squarer vd", sq_vd);
        check_increasing("squarer vc", sq_vc);
        foreach (line_first[which])
            for (int i = line_first[which] + 1; i <= line_last[which]; i++)
                if (!(line_x[i] > line_x[i-1]))
                    $fatal(1, "kenit_analog: %s: %s axis does not increase at point %0d", path,
                           which == RESIDUAL ? "residual" : which == FOLLOWER ? "follower" : "k_node",
                           i - line_first[which]);
        for (int i = line_first[K_NODE]; i <= line_last[K_NODE]; i++)
            if (!(line_y[i] > 0.0))
                $fatal(1, "kenit_analog: %s: k_node ratio %0d is not positive", path, i - line_first[K_NODE]);
        if (n % 2 == 0 || sq_vd[zero] != 0.0)
            $fatal(1, "kenit_analog: %s: the squarer's vd axis does not have 0 at its centre", path);
        h = sq_vd[1] - sq_vd[0];
        for (int i = 1; i < n; i++)
            if ((sq_vd[i] - sq_vd[i-1]) - h > 1e-6 * h || (sq_vd[i] - sq_vd[i-1]) - h < -1e-6 * h)
                $fatal(1, "kenit_analog: %s: the squarer's vd axis is not evenly spaced", path);
        origin_row = -1;
        for (int j = 0; j < sq_vc.size(); j++)
            if (sq_vc[j] == 0.0) origin_row = j;
        if (origin_row < 0)
            $fatal(1, "kenit_analog: %s: the squarer's vc axis has no 0", path);
        if (!(gain_pos > 0.0 && gain_neg > 0.0 && k > 0.0 && k_table > 0.0 && cout > 0.0))
            $fatal(1, "kenit_analog: %s: gain_pos, gain_neg, k, k_table and cout must be positive", path);
        table_origin = sq_i[origin_row*n + zero];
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
            if (pd) begin
                vint = 0.0;
            end else if (rst_int) begin
                vint = vcm;
            end else if (intg) begin
                vpos = gain_pos * vin;
                vneg = -gain_neg * vin;
                vd = (vpos - vneg) / 2.0;
                vc = (vpos + vneg) / 2.0;
                // The table is scaled so that its curvature at the origin is K, the 4 MHz figure, and the
                // quartic term brings its mean over a full-scale 4 MHz sine to the core run's. Both follow K's
                // ratio at the node voltage.
                isq = k_ratio(vint) * (k / k_table * (squarer_table(vd, vc) - table_origin) + quartic * vd * vd * vd * vd);
                ires = residual(vint);
                vint = vint + (isq + ires) * STEP_NS * 1e-9 / cout;
            end
            if (pd) vout = 0.0;
            else if (vint != vint_last || vout_held) vout = follower(vint);
            vout_held = pd;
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
    input  logic pd,
    input  logic [1:0] win,
    input  real  vin,
    output real  vout,
    output logic hold,
    output logic ref_window,
    output logic done
);

    logic init_split, init_bias, dump, null_sink, rst_int, intg;
    logic precharge;   // drives no equation of the model

    sequencer #(.CLK_HZ(CLK_HZ)) control (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .pd(pd),
        .win(win),
        .init_split(init_split),
        .init_bias(init_bias),
        .dump(dump),
        .null_sink(null_sink),
        .rst_int(rst_int),
        .intg(intg),
        .hold(hold),
        .ref_window(ref_window),
        .done(done),
        .pre(precharge)
    );

    kenit_analog #(.STEP_NS(STEP_NS)) analog (
        .vin(vin),
        .init_split(init_split),
        .init_bias(init_bias),
        .dump(dump),
        .null_sink(null_sink),
        .rst_int(rst_int),
        .intg(intg),
        .pd(pd),
        .vout(vout)
    );

endmodule
