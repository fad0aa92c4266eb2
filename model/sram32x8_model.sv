// ============================================================================
// sram32x8_model.sv : real-number model of the sram32x8 macro
// ============================================================================

`timescale 1ns/1ps

// ----------------------------------------------------------------------------
// Parameter file
// ----------------------------------------------------------------------------

// Lines are "name value", with blank lines and lines starting with # ignored.
// A name is taken once by the model; a name never taken, a name taken but
// absent, a repeated name or a line that is not exactly a name and a finite
// number stops the simulation.
module model_params;

    string names  [$];
    real   values [$];
    bit    taken  [$];
    string source;

    function automatic void load(input string path);
        int    file, count;
        string line, name, number, extra, tail;
        real   value;

        names.delete();
        values.delete();
        taken.delete();
        source = path;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open parameter file %s", path);

        while ($fgets(line, file) > 0) begin
            count = $sscanf(line, "%s %s %s", name, number, extra);
            if (count <= 0 || name.substr(0, 0) == "#")
                continue;
            if (count != 2)
                $fatal(1, "model: %s: garbled line '%s'", path, trim(line));
            if ($sscanf(number, "%f%s", value, tail) != 1 || value != value
                || value > 1.0e300 || value < -1.0e300)
                $fatal(1, "model: %s: '%s' is not a number in line '%s'", path, number, trim(line));
            foreach (names[index])
                if (names[index] == name)
                    $fatal(1, "model: %s: %s given twice", path, name);
            names.push_back(name);
            values.push_back(value);
            taken.push_back(1'b0);
        end
        $fclose(file);
    endfunction

    function automatic real take(input string name);
        foreach (names[index])
            if (names[index] == name) begin
                taken[index] = 1'b1;
                return values[index];
            end
        $fatal(1, "model: %s: parameter %s missing", source, name);
        return 0.0;
    endfunction

    function automatic void check_unknown();
        foreach (names[index])
            if (!taken[index])
                $fatal(1, "model: %s: unknown parameter %s", source, names[index]);
    endfunction

    function automatic string trim(input string line);
        int last;
        last = line.len() - 1;
        while (last >= 0 && (line[last] == "\n" || line[last] == "\r"))
            last--;
        return line.substr(0, last);
    endfunction

endmodule

// ----------------------------------------------------------------------------
// Core
// ----------------------------------------------------------------------------

module sram_core_model (
    input  logic       clk,
    input  logic [4:0] addr,
    input  logic [7:0] din,
    input  logic       we,
    input  logic [2:0] code,
    input  logic       ref_we,
    input  logic       cal,
    output logic       margin_ok,
    output logic [7:0] dout
);

    model_params params ();

    // stage delays, ps
    real clock_q, decode, lead;
    real trip [0:7];
    real sae  [0:7];
    real cut  [0:7];

    // bitline split, mV and ps
    real data_slope, data_lag, ref_slope, ref_lag;

    // amplifiers, ps and mV
    real resolve, resolve_split, resolve_tau;
    real margin_resolve, margin_overdrive, margin_tau;
    real out_rise, out_fall;
    real margin_threshold;
    real offset [0:7];

    // cells
    real cell_factor [0:31][0:7];
    real ref_factor;

    // state
    logic [7:0] memory [0:31];
    logic       reference;
    int         access;
    int         falls;

    // Gated register groups
    logic [7:0] din_q;
    logic [2:0] code_q;
    logic       ref_we_q, cal_q;
    logic       din_enable, code_enable;
    int         code_loads;

    // Results of the last read, for benches
    real split_mv, ref_split_mv, access_ns, open_ps;
    int  read_code;

    task automatic load(input string path);
        params.load(path);

        clock_q = params.take("clock_q_ps");
        decode  = params.take("decode_ps");
        lead    = params.take("lead_ps");
        for (int c = 0; c < 8; c++) begin
            trip[c] = params.take($sformatf("trip_ps_%0d", c));
            sae[c]  = params.take($sformatf("sae_ps_%0d", c));
            cut[c]  = params.take($sformatf("cut_ps_%0d", c));
        end

        data_slope = params.take("data_slope_mv_per_ps");
        data_lag   = params.take("data_lag_ps");
        ref_slope  = params.take("ref_slope_mv_per_ps");
        ref_lag    = params.take("ref_lag_ps");

        resolve          = params.take("resolve_ps");
        resolve_split    = params.take("resolve_split_mv");
        resolve_tau      = params.take("resolve_tau_ps");
        margin_resolve   = params.take("margin_resolve_ps");
        margin_overdrive = params.take("margin_overdrive_mv");
        margin_tau       = params.take("margin_tau_ps");
        out_rise         = params.take("out_rise_ps");
        out_fall         = params.take("out_fall_ps");

        margin_threshold = params.take("margin_threshold_mv");
        for (int b = 0; b < 8; b++)
            offset[b] = params.take($sformatf("offset_mv_%0d", b));
        for (int w = 0; w < 32; w++)
            for (int b = 0; b < 8; b++)
                cell_factor[w][b] = params.take($sformatf("cell_factor_%0d_%0d", w, b));
        ref_factor = params.take("ref_cell_factor");
        params.check_unknown();

        if (resolve_split <= 0.0 || margin_overdrive <= 0.0)
            $fatal(1, "model: resolve_split_mv and margin_overdrive_mv must be positive");
    endtask

    // A second file, if given, replaces every parameter at drift_ns, as a
    // change of supply or temperature after calibration would.
    initial begin
        string path, drift_path;
        real   drift_ns;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "model: no +params=FILE given");
        load(path);
        if ($value$plusargs("drift_params=%s", drift_path)) begin
            if (!$value$plusargs("drift_ns=%f", drift_ns) || drift_ns <= 0.0)
                $fatal(1, "model: +drift_params needs +drift_ns=TIME above 0");
            #(drift_ns);
            load(drift_path);
        end
    end

    initial begin
        margin_ok = 1'b0;
        dout      = 'x;
        reference = 1'bx;
        access    = 0;
        falls     = 0;
        code_loads = 0;
        for (int w = 0; w < 32; w++)
            memory[w] = 'x;
    end

    // ------------------------------------------------------------------------
    // Equations
    // ------------------------------------------------------------------------

    function automatic real max2(input real a, input real b);
        return a > b ? a : b;
    endfunction

    function automatic real min2(input real a, input real b);
        return a < b ? a : b;
    endfunction

    // Latch resolve time grows with the log of how far the input is from
    // balance. Below 0.1 mV it is held at its 0.1 mV value.
    function automatic real latch(input real base, input real tau, input real at_mv, input real overdrive_mv);
        return base + tau * $ln(at_mv / max2(overdrive_mv, 0.1));
    endfunction

    // The data word line opens lead after RWL and closes cut after the trip.
    // The split grows at the cell's slope from its lag after the word-line
    // rise until the earlier of the cut and SAE.
    function automatic real open_time(input int c, input real lag);
        real rise, close;
        rise  = clock_q + decode + lead + lag;
        close = clock_q + decode + trip[c] + min2(sae[c], cut[c]);
        return max2(close - rise, 0.0);
    endfunction

    function automatic real sae_time(input int c);
        return clock_q + decode + trip[c] + sae[c];
    endfunction

    // ------------------------------------------------------------------------
    // Accesses
    // ------------------------------------------------------------------------

    always @(negedge clk)
        falls++;

    // Each gate latches its enable while clk is low. The code group runs on
    // cal or cal registered, so it takes the edge after cal falls, which
    // loads the final code, and stops on the next.
    always_latch
        if (!clk) begin
            din_enable  = we;
            code_enable = cal | cal_q;
        end

    always @(posedge clk) begin
        logic [4:0] a;
        logic [7:0] d;
        logic       w, r;
        logic [2:0] c;

        if (din_enable === 1'b1)
            din_q = din;
        else if (din_enable !== 1'b0)
            din_q = 'x;
        if (code_enable === 1'b1) begin
            code_q   = code;
            ref_we_q = ref_we;
            code_loads++;
        end else if (code_enable !== 1'b0) begin
            code_q   = 'x;
            ref_we_q = 1'bx;
        end
        cal_q = cal;

        a = addr;
        d = din_q;
        w = we;
        r = ref_we_q;
        c = code_q;
        access++;

        // The margin amplifier's result is cleared before every access. The
        // circuit clears it in the precharge after the falling edge, which the
        // controller cannot tell apart because it samples on that edge.
        margin_ok <= 1'b0;

        if (r === 1'b1) begin
            if (a[4:1] === 4'd0)
                reference <= #((clock_q + decode + lead) / 1000.0) 1'b0;
            else if ($isunknown(a[4:1]))
                reference <= #((clock_q + decode + lead) / 1000.0) 1'bx;
        end else if (r !== 1'b0) begin
            // unknown ref_we: either column may have been written
            reference <= 1'bx;
            corrupt(a, w);
        end else if (w === 1'b1) begin
            if ($isunknown(a))
                corrupt(a, w);
            else
                memory[a] <= #((clock_q + decode + lead) / 1000.0) d;
        end else if (w !== 1'b0) begin
            corrupt(a, w);
        end else begin
            fork
                read(access, falls, a, c);
            join_none
        end
    end

    task automatic corrupt(input logic [4:0] a, input logic w);
        if (w === 1'b0)
            return;
        if ($isunknown(a))
            for (int word = 0; word < 32; word++)
                memory[word] = 'x;
        else
            memory[a] = 'x;
    endtask

    task automatic read(input int id, input int falls_at_start, input logic [4:0] a, input logic [2:0] c);
        real        t_sae, data_open, ref_open, split, direction, worst, t_bit, now;
        real        delay [0:8];
        bit         pending [0:8];
        int         next;
        logic [7:0] word, read_word;
        logic       margin;
        real        margin_at;

        if ($isunknown(a) || $isunknown(c)) begin
            #((clock_q + decode) / 1000.0);
            dout <= 'x;
            return;
        end

        t_sae     = sae_time(c);
        data_open = open_time(c, data_lag);
        ref_open  = open_time(c, ref_lag);
        word      = memory[a];

        // data amplifiers
        worst = 1.0e9;
        for (int b = 0; b < 8; b++) begin
            split = data_slope * cell_factor[a][b] * data_open;
            worst = min2(worst, split);
            if (word[b] === 1'bx) begin
                read_word[b] = 1'bx;
                delay[b] = t_sae + resolve;
            end else begin
                // offset[b] > 0 asks for sbl above sblb, which a stored 1 gives
                direction = word[b] ? offset[b] : -offset[b];
                read_word[b] = (split > direction) ? word[b] : !word[b];
                delay[b] = t_sae + latch(resolve, resolve_tau, resolve_split,
                                         split > direction ? split - direction : direction - split);
            end
        end

        // margin amplifier on the reference column
        margin    = 1'b0;
        margin_at = 0.0;
        ref_split_mv = (a[4:1] == 4'd0) ? ref_slope * ref_factor * ref_open : 0.0;
        if (a[4:1] == 4'd0 && reference !== 1'b1) begin
            if (reference === 1'bx)
                margin = 1'bx;
            else if (ref_split_mv > margin_threshold)
                margin = 1'b1;
            margin_at = t_sae + latch(margin_resolve, margin_tau, margin_overdrive,
                                      ref_split_mv - margin_threshold);
        end

        split_mv  = worst;
        open_ps   = data_open;
        read_code = c;

        // Each result is taken only if its latch resolves before the falling
        // edge, when precharge resets the amplifiers. The nine latches are
        // served in time order.
        access_ns = 0.0;
        for (int b = 0; b < 8; b++) begin
            pending[b] = 1'b1;
            access_ns = max2(access_ns, (delay[b] + (read_word[b] === 1'b1 ? out_rise : out_fall)) / 1000.0);
        end
        pending[8] = margin !== 1'b0;
        delay[8]   = margin_at;

        now = 0.0;
        forever begin
            next = -1;
            for (int k = 0; k < 9; k++)
                if (pending[k] && (next < 0 || delay[k] < delay[next]))
                    next = k;
            if (next < 0)
                break;
            #((delay[next] - now) / 1000.0);
            now = delay[next];
            pending[next] = 1'b0;
            if (falls != falls_at_start || id != access)
                break;
            if (next == 8) begin
                // margin_sa fires only with cal high when SAE rises
                if (cal === 1'b1)
                    margin_ok <= margin;
                else if (cal === 1'bx)
                    margin_ok <= 1'bx;
            end else begin
                t_bit = read_word[next] === dout[next] ? 0.0
                      : read_word[next] === 1'b1 ? out_rise : out_fall;
                dout[next] <= #(t_bit / 1000.0) read_word[next];
            end
        end
    endtask

endmodule

// ----------------------------------------------------------------------------
// Macro
// ----------------------------------------------------------------------------

module sram32x8_model (
    input  logic       clk,
    input  logic       reset,
    input  logic [4:0] addr,
    input  logic [7:0] din,
    input  logic       we,
    output logic [7:0] dout,
    output logic       cal_done
);

    logic [4:0] core_addr;
    logic [7:0] core_din;
    logic       core_we, ref_we, cal, margin_ok;
    logic [2:0] code;

    sram_cal cal_logic (
        .clk       (clk),
        .reset     (reset),
        .addr_in   (addr),
        .din_in    (din),
        .we_in     (we),
        .margin_ok (margin_ok),
        .addr      (core_addr),
        .din       (core_din),
        .we        (core_we),
        .code      (code),
        .ref_we    (ref_we),
        .cal       (cal),
        .cal_done  (cal_done)
    );

    sram_core_model core (
        .clk       (clk),
        .addr      (core_addr),
        .din       (core_din),
        .we        (core_we),
        .code      (code),
        .ref_we    (ref_we),
        .cal       (cal),
        .margin_ok (margin_ok),
        .dout      (dout)
    );

endmodule
