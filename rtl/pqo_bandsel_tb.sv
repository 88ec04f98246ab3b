// Band-select logic testbench

`timescale 1ns / 1ps

module pqo_bandsel_tb;

    localparam real VTUNE_MID = 0.6;
    localparam int COUNT_TOP = 65535;
    localparam int SETTLE_CYCLES = 2;
    localparam int RETURN_WAIT = 16;
    localparam real WATCHDOG_NS = 50.0e6;

    // A window holds the div_clk edges of an interval of exactly 2^(window+3) reference cycles,
    // so its count lies within one of f/4 x window / f_ref at any phase. The model places
    // its edges within half a picosecond of their exact times, worth well under 0.01 count.
    localparam real COUNT_TOLERANCE = 1.01;

    // State codes of pqo_bandsel, read hierarchically
    localparam logic [2:0] STATE_COUNT = 3'd2;
    localparam logic [2:0] STATE_DECIDE = 3'd4;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        channel = 1'b0;
    logic [2:0]  window = 3'd0;
    logic [15:0] target = 16'd0;
    logic        div_clk;
    logic [1:0]  band;
    logic        busy, done, fault;

    real  ref_hz = 40.0e6;
    real  vtune = VTUNE_MID;
    real  spread = 1.0;
    logic osc_enable = 1'b1;
    logic osc_stop_after_first = 1'b0;

    pqo_bandsel dut (
        .clk_ref(clk_ref),
        .rst_n(rst_n),
        .start(start),
        .channel(channel),
        .window(window),
        .target(target),
        .div_clk(div_clk),
        .band(band),
        .busy(busy),
        .done(done),
        .fault(fault)
    );

    pqo_osc_model model (
        .band(band),
        .vtune(vtune),
        .spread(spread),
        .enable(osc_enable),
        .stop_after_first(osc_stop_after_first),
        .div_clk(div_clk)
    );

    // Reference clock, its rate changed only between searches
    always #(0.5e9 / ref_hz) clk_ref = ~clk_ref;

    // Check bookkeeping
    int failures = 0;
    int checks = 0;
    string case_name = "power-up";

    function automatic void check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %0.3f ns, %s: %s", $realtime, case_name, what);
        end
    endfunction

    // Monitor of unknown outputs
    // A bad sample is printed here and counted as a failure by the next search's check.
    bit monitor_on = 1'b0;
    int monitor_errors = 0;

    // Pack the outputs before $isunknown, which Icarus gets wrong on this concatenation
    function automatic bit outputs_unknown();
        logic [4:0] outputs;
        outputs = {band, busy, done, fault};
        return $isunknown(outputs);
    endfunction

    function automatic void sample_outputs(input string when);
        if (outputs_unknown()) begin
            if (monitor_errors < 10)
                $display("  %0.3f ns, %s: band %b busy %b done %b fault %b", $realtime, when, band, busy,
                         done, fault);
            monitor_errors++;
        end
    endfunction

    always @(negedge clk_ref)
        if (monitor_on)
            sample_outputs("reference cycle");

    function automatic void check_monitor();
        check(monitor_errors == 0, $sformatf("%0d samples with an unknown output", monitor_errors));
        monitor_errors = 0;
    endfunction

    // Window records, taken in DECIDE
    int window_counts [4];
    int window_words [4];
    int windows = 0;
    int searches_started = 0;

    always @(negedge clk_ref)
        if (rst_n === 1'b1 && dut.state == STATE_DECIDE) begin
            if (windows < 4) begin
                window_counts[windows] = dut.count;
                window_words[windows] = dut.word;
            end
            windows++;
        end

    always @(posedge busy)
        searches_started++;

    // Search settings and expectations
    int cycles_per_window;
    int dead_word = -1;
    int elapsed;

    function automatic int window_length(input logic [2:0] setting);
        return 8 << setting;
    endfunction

    function automatic int channel_target(input logic channel_value, input logic [2:0] setting,
                                          input real reference_hz);
        real channel_hz;
        channel_hz = channel_value ? 1090.0e6 : 978.0e6;
        return int'(channel_hz * window_length(setting) / (4.0 * reference_hz));
    endfunction

    function automatic real model_count(input int word);
        if (dead_word >= 0 && word >= dead_word)
            return 0.0;
        return model.div_hz(word[1:0]) * cycles_per_window / ref_hz;
    endfunction

    function automatic real model_distance(input int word);
        real count;
        count = model_count(word);
        if (count >= COUNT_TOP)
            return 1.0e9;
        return count >= target ? count - target : target - count;
    endfunction

    function automatic int rule_distance(input int count);
        if (count == COUNT_TOP)
            return COUNT_TOP;
        return count >= target ? count - target : target - count;
    endfunction

    task automatic set_up(input string name, input logic channel_value, input logic [2:0] setting,
                          input real reference_hz, input real spread_value, input int target_value);
        case_name = name;
        ref_hz = reference_hz;
        spread = spread_value;
        channel = channel_value;
        window = setting;
        cycles_per_window = window_length(setting);
        target = target_value >= 0 ? target_value[15:0]
                                   : channel_target(channel_value, setting, reference_hz);
        repeat (3) @(posedge clk_ref);
        windows = 0;
    endtask

    task automatic pulse_start();
        @(posedge clk_ref);
        start <= 1'b1;
        @(posedge clk_ref);
        start <= 1'b0;
    endtask

    function automatic int search_bound(input int window_count);
        return 2 + window_count * (SETTLE_CYCLES + cycles_per_window + RETURN_WAIT + 1);
    endfunction

    // Recover from a search that never ended
    task automatic recover();
        rst_n = 1'b0;
        repeat (3) @(posedge clk_ref);
        #1 rst_n = 1'b1;
        repeat (3) @(posedge clk_ref);
    endtask

    // Wait for the end of a search and check it against the model and the decision rule
    task automatic finish_search();
        int expected_windows, fault_word, rule_word, best_word, rule_best, recorded;
        real half_target, best_distance, lowest, highest;
        bit ambiguous;

        @(negedge clk_ref);
        check(busy === 1'b1 && done === 1'b0 && fault === 1'b0 && band === 2'd0,
              $sformatf("after start, busy %b done %b fault %b band %b", busy, done, fault, band));

        // Search end, bounded
        elapsed = 1;
        while (busy === 1'b1 && elapsed <= search_bound(4)) begin
            @(negedge clk_ref);
            elapsed++;
        end
        if (busy !== 1'b0) begin
            check(1'b0, $sformatf("busy %b after %0d reference cycles", busy, elapsed));
            recover();
            return;
        end

        // Expected outcome from the model's counts
        half_target = target / 2.0;
        fault_word = -1;
        ambiguous = 1'b0;
        for (int word = 0; word < 4 && fault_word < 0; word++) begin
            if (model_count(word) + COUNT_TOLERANCE < half_target)
                fault_word = word;
            else if (model_count(word) - COUNT_TOLERANCE < half_target)
                ambiguous = 1'b1;
        end
        check(!ambiguous, "a count lies within its tolerance of half the target, so the case is ambiguous");
        expected_windows = fault_word >= 0 ? fault_word + 1 : 4;

        check(elapsed <= search_bound(expected_windows),
              $sformatf("%0d reference cycles, bound %0d", elapsed, search_bound(expected_windows)));
        check(windows == expected_windows,
              $sformatf("%0d windows, expected %0d", windows, expected_windows));

        // Every window's count
        recorded = windows < 4 ? windows : 4;
        for (int index = 0; index < recorded; index++) begin
            check(window_words[index] == index,
                  $sformatf("window %0d counted word %0d", index, window_words[index]));
            if (model_count(index) == 0.0) begin
                lowest = 0.0;
                highest = 0.0;
            end else begin
                lowest = model_count(index) - COUNT_TOLERANCE;
                highest = model_count(index) + COUNT_TOLERANCE;
            end
            if (lowest > COUNT_TOP)
                lowest = COUNT_TOP;
            if (highest > COUNT_TOP)
                highest = COUNT_TOP;
            check(window_counts[index] >= lowest && window_counts[index] <= highest,
                  $sformatf("word %0d counted %0d, model %0.2f +- %0.2f (target %0d)", index,
                            window_counts[index], model_count(index), COUNT_TOLERANCE, target));
        end

        // Ending flags and band word
        check(busy === 1'b0, $sformatf("busy %b at the end", busy));
        if (fault_word >= 0) begin
            check(fault === 1'b1 && done === 1'b0,
                  $sformatf("fault %b done %b, expected a fault at word %0d", fault, done, fault_word));
            check(band === 2'd0, $sformatf("band %b after a fault", band));
        end else begin
            check(done === 1'b1 && fault === 1'b0, $sformatf("done %b fault %b", done, fault));

            // Decision rule on the recorded counts, first nearest word
            rule_word = 0;
            rule_best = COUNT_TOP;
            for (int word = 0; word < recorded; word++)
                if (rule_distance(window_counts[word]) < rule_best) begin
                    rule_best = rule_distance(window_counts[word]);
                    rule_word = word;
                end
            check(band === rule_word[1:0],
                  $sformatf("band %b, nearest recorded count is word %0d", band, rule_word));

            // Nearest word on the model, ties within the count uncertainty
            best_word = 0;
            best_distance = model_distance(0);
            for (int word = 1; word < 4; word++)
                if (model_distance(word) < best_distance) begin
                    best_distance = model_distance(word);
                    best_word = word;
                end
            check(!$isunknown(band) && model_distance(band) <= best_distance + 2.0 * COUNT_TOLERANCE,
                  $sformatf("band %b, model's nearest word %0d", band, best_word));
        end
        check_monitor();
    endtask

    task automatic search(input string name, input logic channel_value, input logic [2:0] setting,
                          input real reference_hz, input real spread_value, input int target_value);
        set_up(name, channel_value, setting, reference_hz, spread_value, target_value);
        pulse_start();
        finish_search();
    endtask

    // Idle outputs after reset
    task automatic check_idle(input string when);
        check(band === 2'd0 && busy === 1'b0 && done === 1'b0 && fault === 1'b0,
              $sformatf("%s: band %b busy %b done %b fault %b", when, band, busy, done, fault));
    endtask

    // Reset in the middle of word 1's window, div_clk running or stopped
    task automatic reset_during_search(input string name, input bit stop_oscillator);
        set_up(name, 1'b1, 3'd3, 40.0e6, 1.0, -1);
        pulse_start();
        wait (dut.word == 2'd1 && dut.state == STATE_COUNT);
        repeat (cycles_per_window / 2) @(posedge clk_ref);
        if (stop_oscillator) begin
            #3.3 osc_enable = 1'b0;
            repeat (2) @(posedge clk_ref);
            check(dut.counter != 16'd0, "counter empty before reset, case does not test the clear");
        end
        #7.1 rst_n = 1'b0;
        #(2.0e9 / ref_hz);
        check_idle("two reference cycles into reset");
        check(dut.counter === 16'd0 && dut.enable_sync === 1'b0 && dut.enable_last === 1'b0,
              $sformatf("div_clk side not cleared: counter %0d enable_sync %b enable_last %b",
                        dut.counter, dut.enable_sync, dut.enable_last));
        repeat (5) @(posedge clk_ref);
        #5.3 rst_n = 1'b1;
        osc_enable = 1'b1;
        repeat (4) @(posedge clk_ref);
        @(negedge clk_ref);
        check_idle("after release");
        check_monitor();
        search({name, ", then a clean search"}, 1'b1, 3'd3, 40.0e6, 1.0, -1);
    endtask

    // Stimulus
    initial begin
        static real spreads [3] = '{0.90, 1.00, 1.10};
        static real references [2] = '{40.0e6, 10.0e6};
        int started;
        logic [1:0] first_band;

        $display("band-select bench: power-up reset");
        repeat (4) @(posedge clk_ref);
        #3.7 rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);
        @(negedge clk_ref);
        monitor_on = 1'b1;
        check_idle("after power-up reset");

        // Every window setting, both channels and reference rates
        foreach (references[reference])
            for (int setting = 0; setting < 8; setting++) begin
                $display("band-select bench: %0.0f MHz reference, window %0d", references[reference] / 1.0e6,
                         setting);
                foreach (spreads[index])
                    for (int channel_value = 0; channel_value < 2; channel_value++)
                        search($sformatf("%0.0f MHz, window %0d, channel %0d, spread %0.2f",
                                         references[reference] / 1.0e6, setting, channel_value,
                                         spreads[index]),
                               channel_value[0], setting[2:0], references[reference], spreads[index], -1);
            end

        $display("band-select bench: targets away from every count");
        search("target far below every count", 1'b1, 3'd7, 10.0e6, 1.0, 1000);
        search("counter at its top in words 0 and 1", 1'b0, 3'd7, 4.0e6, 1.0, 65000);
        search("target above twice word 0's count", 1'b1, 3'd3, 40.0e6, 1.0, 1000);
        search("half the target between words 0 and 1", 1'b1, 3'd3, 40.0e6, 1.0, 864);

        $display("band-select bench: stopped oscillator");
        osc_enable = 1'b0;
        dead_word = 0;
        search("dead oscillator", 1'b1, 3'd0, 40.0e6, 1.0, -1);
        search("dead oscillator, long window", 1'b0, 3'd7, 10.0e6, 1.0, -1);
        osc_enable = 1'b1;

        dead_word = 1;
        osc_stop_after_first = 1'b1;
        search("div_clk stops after the first word", 1'b1, 3'd0, 40.0e6, 1.0, -1);
        osc_stop_after_first = 1'b0;
        #1 osc_stop_after_first = 1'b1;
        search("div_clk stops after the first word, long window", 1'b0, 3'd5, 10.0e6, 1.0, -1);
        osc_stop_after_first = 1'b0;

        set_up("div_clk stops inside word 1's window", 1'b1, 3'd4, 40.0e6, 1.0, -1);
        pulse_start();
        fork
            finish_search();
            begin
                wait (dut.word == 2'd1 && dut.state == STATE_COUNT);
                repeat (cycles_per_window / 2) @(posedge clk_ref);
                #4.2 osc_enable = 1'b0;
            end
        join
        osc_enable = 1'b1;
        dead_word = -1;

        $display("band-select bench: reset during a search");
        reset_during_search("reset during a search", 1'b0);
        reset_during_search("reset during a search with div_clk stopped", 1'b1);

        $display("band-select bench: start held high");
        set_up("start held high", 1'b0, 3'd2, 40.0e6, 1.0, -1);
        started = searches_started;
        @(posedge clk_ref);
        start <= 1'b1;
        @(posedge clk_ref);
        finish_search();
        repeat (search_bound(4)) @(posedge clk_ref);
        check(searches_started == started + 1,
              $sformatf("%0d searches for one rising edge of start", searches_started - started));
        check(done === 1'b1 && busy === 1'b0, $sformatf("done %b busy %b with start still high", done, busy));
        start <= 1'b0;
        repeat (4) @(posedge clk_ref);
        check(searches_started == started + 1, "a search started on the falling edge of start");

        set_up("start pulsed during a search", 1'b1, 3'd2, 40.0e6, 1.0, -1);
        started = searches_started;
        pulse_start();
        fork
            finish_search();
            begin
                wait (dut.word == 2'd2);
                pulse_start();
            end
        join
        repeat (search_bound(4)) @(posedge clk_ref);
        check(searches_started == started + 1,
              $sformatf("%0d searches for a start pulsed while busy", searches_started - started));

        case_name = "start held high through reset";
        started = searches_started;
        @(posedge clk_ref);
        start <= 1'b1;
        #3.1 rst_n = 1'b0;
        repeat (4) @(posedge clk_ref);
        #2.9 rst_n = 1'b1;
        repeat (search_bound(1)) @(posedge clk_ref);
        @(negedge clk_ref);
        check(searches_started == started && busy === 1'b0,
              $sformatf("%0d searches with start high from reset, busy %b", searches_started - started, busy));
        check_idle("start high from reset");
        start <= 1'b0;
        repeat (2) @(posedge clk_ref);
        check_monitor();

        $display("band-select bench: channel change between searches");
        search("channel 1090 MHz", 1'b1, 3'd3, 40.0e6, 1.0, -1);
        first_band = band;
        search("channel 978 MHz after 1090 MHz", 1'b0, 3'd3, 40.0e6, 1.0, -1);
        check(band !== first_band, $sformatf("both channels chose word %0d", band));
        search("channel 1090 MHz after 978 MHz", 1'b1, 3'd3, 40.0e6, 1.0, -1);
        check(band === first_band, $sformatf("band %b on the return to 1090 MHz", band));

        check_monitor();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Hang guard, in simulated time
    initial begin
        #(WATCHDOG_NS);
        failures++;
        $display("FAIL %0.3f ns, %s: watchdog, the bench did not finish", $realtime, case_name);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
