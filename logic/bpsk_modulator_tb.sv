`timescale 1ns / 1ps

module bpsk_modulator_tb;

    localparam real PERIOD = 1.0e3 / 13.56;
    localparam int SHOWN = 5;

    logic clk = 1'b0;
    logic tx_en;
    logic tx_data = 1'b1;
    wire  mod;
    wire  bit_clock;

    bpsk_modulator dut (
        .clk(clk),
        .tx_en(tx_en),
        .tx_data(tx_data),
        .mod(mod),
        .bit_clock(bit_clock)
    );

    always #(PERIOD / 2) clk = !clk;

    int bits[$];
    bit expected_mod[$];
    bit expected_clock[$];

    int checked = 0;
    int mismatches = 0;
    int short_levels = 0;
    int unknown_outputs = 0;
    int held_high = 0;
    int low_samples = 0;
    int shown = 0;

    int   next_bit = 0;
    bit   sending = 1'b0;
    real  fell_at = 0.0;

    task automatic read_reference(input string path);
        int file, count, periods, value, level, clock;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "no reference file %s", path);
        if ($fscanf(file, "bits %d\n", count) != 1 || count < 1)
            $fatal(1, "%s: no bit count", path);
        repeat (count) begin
            if ($fscanf(file, "%d\n", value) != 1)
                $fatal(1, "%s: too few bits", path);
            bits.push_back(value);
        end
        if ($fscanf(file, "periods %d\n", periods) != 1 || periods < 1)
            $fatal(1, "%s: no period count", path);
        repeat (periods) begin
            if ($fscanf(file, "%d %d\n", level, clock) != 2)
                $fatal(1, "%s: too few periods", path);
            expected_mod.push_back(level[0]);
            expected_clock.push_back(clock[0]);
        end
        $fclose(file);
    endtask

    task automatic report(input string text);
        if (shown < SHOWN)
            $display("failure at %0t ps: %s", $time, text);
        shown++;
    endtask

    // controller model, next bit on every falling edge of bit_clock
    always @(negedge bit_clock) begin
        if (sending && tx_en === 1'b1) begin
            next_bit++;
            #5 tx_data = bits[next_bit < bits.size() ? next_bit : bits.size() - 1];
        end
    end

    // outputs while tx_en is low, past the cells' own delay
    initial begin
        forever begin
            #3.1;
            if (tx_en === 1'b0 && $realtime - fell_at > 2.0) begin
                low_samples++;
                if ($isunknown(mod))
                    unknown_outputs++;
                if ($isunknown(bit_clock))
                    unknown_outputs++;
                if (mod === 1'b1 || bit_clock === 1'b1) begin
                    held_high++;
                    report("output high while tx_en is low");
                end
            end
        end
    end

    task automatic drop(input real after);
        #(after);
        sending = 1'b0;
        tx_en = 1'b0;
        fell_at = $realtime;
    endtask

    // one stretch of tx_en high, compared period by period with the reference until it ends
    task automatic transmit(input real low, input real offset, input int periods);
        bit level;
        int run;
        int index;
        bit first;
        #(low);
        next_bit = 0;
        tx_data = bits[0];
        @(posedge clk);
        #(offset);
        tx_en = 1'b1;
        sending = 1'b1;
        run = 0;
        first = 1'b1;
        for (index = 0; index < periods && index < expected_mod.size(); index++) begin
            @(posedge clk);
            @(negedge clk);
            checked++;
            if ($isunknown(mod))
                unknown_outputs++;
            if ($isunknown(bit_clock))
                unknown_outputs++;
            if (mod !== expected_mod[index] || bit_clock !== expected_clock[index]) begin
                mismatches++;
                report($sformatf("period %0d: mod %b bit_clock %b, expected %b %b", index, mod, bit_clock,
                                 expected_mod[index], expected_clock[index]));
            end
            if (index > 0 && mod !== level) begin
                if (!first && run < 8) begin
                    short_levels++;
                    report($sformatf("period %0d: mod held %0d periods", index, run));
                end
                first = 1'b0;
                run = 0;
            end
            level = mod;
            run++;
        end
    endtask

    string path;
    real   step;

    initial begin
        if (!$value$plusargs("reference=%s", path))
            $fatal(1, "no +reference=FILE");
        read_reference(path);

        #1 tx_en = 1'b0;
        fell_at = $realtime;

        if ($test$plusargs("reset")) begin
            // tx_en released and dropped at several phases of clk and of the bit
            transmit(300.0, 0.1 * PERIOD, 200);
            drop(0.2 * PERIOD);
            transmit(20.0, 0.6 * PERIOD, 100);
            drop(0.45 * PERIOD);
            transmit(1000.0, 0.3 * PERIOD, 40);
            @(posedge clk);
            drop(0.5);
            transmit(3 * PERIOD, 0.95 * PERIOD, 170);
            @(posedge clk);
            drop(PERIOD / 2 - 0.5);
            for (step = 0.05; step < 1.0; step += 0.15) begin
                transmit(2 * PERIOD, step * PERIOD, 67);
                drop(step * PERIOD);
            end
            transmit(500.0, 0.5 * PERIOD, expected_mod.size());
            drop(0.3 * PERIOD);
        end else begin
            transmit(200.0, 0.25 * PERIOD, expected_mod.size());
            drop(0.5 * PERIOD);
        end
        #(10 * PERIOD);

        $display("periods_checked %0d", checked);
        $display("low_samples %0d", low_samples);
        $display("mismatches %0d", mismatches + held_high);
        $display("short_levels %0d", short_levels);
        $display("unknown_outputs %0d", unknown_outputs);
        $display("bench complete");
        $finish;
    end

endmodule
