`timescale 1ns / 1ps

module freq_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [3:0]  window,
    input  logic        ring_div,
    output logic [19:0] count,
    output logic        done,
    output logic        overflow
);

    // clock domain

    typedef enum logic [1:0] {IDLE, GATE, WAIT} state_t;

    state_t      state;
    logic        gate;
    logic [1:0]  epoch;
    logic [19:0] cycles;
    logic [19:0] timeout;
    logic        ready_meta, ready_sync, ready_seen;

    // ring domain, held stable between reports
    logic [19:0] edges;
    logic        edges_full;
    logic [1:0]  run_epoch;
    logic [19:0] held_count;
    logic        held_overflow;
    logic [1:0]  held_epoch;
    logic        ready;

    function automatic logic [19:0] window_cycles(input logic [3:0] w);
        return 20'd1 << (w + 5'd4);
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ready_meta <= 1'b0;
            ready_sync <= 1'b0;
        end else begin
            ready_meta <= ready;
            ready_sync <= ready_meta;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            gate       <= 1'b0;
            epoch      <= 2'b00;
            cycles     <= '0;
            timeout    <= '0;
            ready_seen <= 1'b0;
            count      <= '0;
            done       <= 1'b0;
            overflow   <= 1'b0;
        end else begin
            // reports outside a wait, late ones from a stopped ring, are dropped
            ready_seen <= ready_sync;

            case (state)
                IDLE: if (start) begin
                    state    <= GATE;
                    gate     <= 1'b1;
                    // gray steps, so that the epoch crosses on two flops a bit
                    epoch    <= {epoch[0], ~epoch[1]};
                    cycles   <= window_cycles(window) - 20'd1;
                    done     <= 1'b0;
                    count    <= '0;
                    overflow <= 1'b0;
                end

                GATE: if (cycles == '0) begin
                    state   <= WAIT;
                    gate    <= 1'b0;
                    // a report takes about three ring_div periods to come back; a count worth
                    // trimming on has 300 of them in the window, so an eighth of it covers that
                    timeout <= (window_cycles(window) >> 3) + 20'd16;
                end else begin
                    cycles <= cycles - 20'd1;
                end

                WAIT: if (ready_sync != ready_seen && held_epoch == epoch) begin
                    state    <= IDLE;
                    count    <= held_count;
                    overflow <= held_overflow;
                    done     <= 1'b1;
                end else if (timeout == '0) begin
                    // the ring never answered: a dead ring reads as zero
                    state    <= IDLE;
                    count    <= '0;
                    overflow <= 1'b0;
                    done     <= 1'b1;
                end else begin
                    timeout <= timeout - 20'd1;
                end

                default: state <= IDLE;
            endcase
        end
    end

    // ring domain

    logic ring_rst_meta, ring_rst_n;
    logic gate_meta, gate_sync, gate_last;
    logic [1:0] epoch_meta, epoch_sync;

    always_ff @(posedge ring_div or negedge rst_n) begin
        if (!rst_n) begin
            ring_rst_meta <= 1'b0;
            ring_rst_n    <= 1'b0;
        end else begin
            ring_rst_meta <= 1'b1;
            ring_rst_n    <= ring_rst_meta;
        end
    end

    always_ff @(posedge ring_div or negedge ring_rst_n) begin
        if (!ring_rst_n) begin
            gate_meta     <= 1'b0;
            gate_sync     <= 1'b0;
            gate_last     <= 1'b0;
            epoch_meta    <= 2'b00;
            epoch_sync    <= 2'b00;
            run_epoch     <= 2'b00;
            edges         <= '0;
            edges_full    <= 1'b0;
            held_count    <= '0;
            held_overflow <= 1'b0;
            held_epoch    <= 2'b00;
            ready         <= 1'b0;
        end else begin
            gate_meta  <= gate;
            gate_sync  <= gate_meta;
            gate_last  <= gate_sync;
            epoch_meta <= epoch;
            epoch_sync <= epoch_meta;

            // a new epoch or the gate's rise starts a new count, whatever the ring missed while
            // it stood still; the epoch repeats after four measurements that the ring missed
            if (epoch_sync != run_epoch || (gate_sync && !gate_last)) begin
                run_epoch  <= epoch_sync;
                edges      <= {19'd0, gate_sync};
                edges_full <= 1'b0;
            end else if (gate_sync) begin
                if (edges == 20'hfffff)
                    edges_full <= 1'b1;
                else
                    edges <= edges + 20'd1;
            end

            if (gate_last && !gate_sync && epoch_sync == run_epoch) begin
                held_count    <= edges;
                held_overflow <= edges_full;
                held_epoch    <= run_epoch;
                ready         <= ~ready;
            end
        end
    end

endmodule
