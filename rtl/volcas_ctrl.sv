// VOLCAS controller
//
// Runs the 24-half-cycle conversion frame of the noise-shaping SAR: sampling,
// eight comparator decisions with the half-LSB dummy step, and the write of
// the two capacitor-stacking integrators, whose pair swaps and mirrors every
// frame (int_ph). The top three decisions move seven equal CDAC elements,
// chosen by data-weighted averaging so that their mismatch is shaped out of
// band. It also owns power-down and wake-up: pd is synchronised, the
// integrators are held in reset for six cycles and then refilled by two frames,
// and valid rises only with the third frame's code. A frame whose code is
// full scale (0 or 255) for the second frame in a row skips its write and the
// next swap, so the integrators hold their states through an overload instead
// of winding up.
//
// Outputs that change on a falling clock edge are the AND of a falling-edge
// and a rising-edge register, so only one input of each gate moves on any edge.

`timescale 1ns/1ps

module volcas_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        cmp,
    output logic        pd_a,
    output logic        smp_top,
    output logic        smp_in,
    output logic [11:0] up_p,
    output logic [11:0] up_n,
    output logic [11:0] dn_p,
    output logic [11:0] dn_n,
    output logic        clkc,
    output logic        bias_en,
    output logic        int_en,
    output logic        int_ph,
    output logic        int_rst,
    output logic [7:0]  code,
    output logic        valid
);

    localparam int CYCLES = 12;
    localparam int RESET_CYCLES = 6;
    localparam int FILL_FRAMES = 2;

    typedef enum logic [1:0] {POWERDOWN, RESET, RUN} state_t;

    state_t     state;
    logic [1:0] pd_sync;
    logic [3:0] cycle;
    logic [1:0] frames;
    logic       valid_q;
    logic       pd_seen;
    logic       held;
    logic       last_top, last_bottom;

    // pd synchroniser
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) pd_sync <= 2'b11;
        else        pd_sync <= {pd_sync[0], pd};

    // wake-up sequence and frame counter
    state_t     state_next;
    logic [3:0] cycle_next;

    always_comb begin
        state_next = state;
        cycle_next = cycle + 1'b1;
        if (pd_sync[1]) begin
            state_next = POWERDOWN;
            cycle_next = '0;
        end else begin
            unique case (state)
                POWERDOWN: begin
                    state_next = RESET;
                    cycle_next = '0;
                end
                RESET:
                    if (cycle == RESET_CYCLES - 1) begin
                        state_next = RUN;
                        cycle_next = '0;
                    end
                RUN:
                    if (cycle == CYCLES - 1) cycle_next = '0;
                default: begin
                    state_next = POWERDOWN;
                    cycle_next = '0;
                end
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= POWERDOWN;
            cycle  <= '0;
            frames <= '0;
        end else begin
            state <= state_next;
            cycle <= cycle_next;
            if (state_next != RUN) frames <= '0;
            else if (state == RUN && cycle == CYCLES - 1 && frames != FILL_FRAMES)
                frames <= frames + 1'b1;
        end
    end

    wire run = (state == RUN);
    wire run_next = (state_next == RUN);

    // rising-edge halves of the frame
    logic smp_in_p, bias_p, int_p, eval_en;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            smp_in_p <= 1'b0;
            bias_p   <= 1'b0;
            int_p    <= 1'b0;
            eval_en  <= 1'b0;
            int_ph   <= 1'b0;
        end else begin
            smp_in_p <= run_next && (cycle_next <= 1);
            bias_p   <= run_next && (cycle_next >= 9);
            int_p    <= run_next && (cycle_next >= 10);
            eval_en  <= run_next && (cycle_next >= 2) && (cycle_next <= 9);
            if (!run_next) int_ph <= 1'b0;
            else if (run && cycle == 0 && !held) int_ph <= ~int_ph;
        end
    end

    // falling-edge halves of the frame
    logic smp_top_n, smp_in_n, bias_n, int_n;
    wire  hold_write;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            smp_top_n <= 1'b0;
            smp_in_n  <= 1'b0;
            bias_n    <= 1'b0;
            int_n     <= 1'b0;
        end else begin
            smp_top_n <= run && (cycle == 0);
            smp_in_n  <= run && (cycle <= 1);
            bias_n    <= run && (cycle >= 9);
            int_n     <= run && ((cycle == 10 && !hold_write) || (cycle == 11 && int_n));
        end
    end

    // The top plates are also held at vtcm through the integrator reset.
    assign smp_top = (smp_top_n & run) | (state == RESET);
    assign smp_in  = smp_in_n & smp_in_p;
    assign bias_en = bias_n & bias_p;
    assign int_en  = int_n & int_p;
    assign int_rst = (state == RESET);
    assign pd_a    = (state == POWERDOWN);

    // clkc is high (reset) except in the low halves 5, 7, ..., 19.
    // eval_en only moves while clk is high, so the OR cannot glitch.
    assign clkc = clk | ~eval_en;

    // SAR register
    // Decision j (1 to 8) is evaluated in half 2j+3 and taken at the rising
    // edge that starts cycle j+2. The capacitors move against the comparator:
    // cmp = 1 (fp above fn) lowers tp and raises tn. The eighth decision moves
    // only the p-side dummy half, half an LSB.
    //
    // Decisions 1 to 3 move the elements, bits 11 to 5, counted from the
    // pointer: decision 1 raises offsets 0 to 3 or lowers 3 to 6, decision 2
    // raises the first two left or lowers the last two, and decision 3 moves
    // the one left. The raised elements are always offsets 0 to u-1, u being
    // the top three code bits, and the pointer advances by u every frame.
    // Decisions 4 to 8 move bits 4 to 0, which are also the low code bits.
    logic [2:0] raised;
    logic [2:0] pointer;
    logic [2:0] first, last;
    logic [6:0] raise, lower;

    function automatic logic [6:0] place(input logic [6:0] offsets, input logic [2:0] start);
        logic [13:0] twice;
        twice = {offsets, offsets} << start;
        return twice[13:7];
    endfunction

    always_comb begin
        first = raised[2] ? 3'd4 : 3'd0;
        last = first + (raised[1] ? 3'd2 : 3'd0);
        raise = '0;
        lower = '0;
        case (cycle)
            4'd2: begin
                raise = 7'b0001111;
                lower = 7'b1111000;
            end
            4'd3: begin
                raise = 7'b0000011 << first;
                lower = 7'b0000110 << first;
            end
            4'd4: begin
                raise = 7'b0000001 << last;
                lower = 7'b0000001 << last;
            end
            default: ;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            up_p <= '0;
            dn_p <= '0;
            raised <= '0;
        end else if (!run_next || cycle == 0) begin
            up_p <= '0;
            dn_p <= '0;
            raised <= '0;
        end else if (run && cycle >= 2 && cycle <= 9) begin
            if (cycle <= 4) begin
                raised[4 - cycle] <= ~cmp;
                if (cmp) dn_p[11:5] <= dn_p[11:5] | place(lower, pointer);
                else     up_p[11:5] <= up_p[11:5] | place(raise, pointer);
            end else begin
                up_p[9 - cycle] <= ~cmp;
                dn_p[9 - cycle] <=  cmp;
            end
        end
    end

    // element pointer, modulo 7, from the code of each frame
    wire [3:0] advanced = pointer + raised;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                   pointer <= '0;
        else if (!run_next)           pointer <= '0;
        else if (run && cycle == 10)  pointer <= (advanced >= 7) ? 3'(advanced - 7) : advanced[2:0];

    assign up_n = {dn_p[11:1], 1'b0};
    assign dn_n = {up_p[11:1], 1'b0};

    // code and valid, at the start of half 22
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code    <= '0;
            valid_q <= 1'b0;
        end else if (!run_next) begin
            valid_q <= 1'b0;
        end else if (run && cycle == 10) begin
            code    <= {raised, up_p[4:0]};
            valid_q <= (frames == FILL_FRAMES) && !pd_seen;
        end else if (pd_seen) begin
            valid_q <= 1'b0;
        end
    end

    // Overload hold. The eighth decision completes the code at the start of
    // half 20 and the write starts at half 21, so a code at the same rail as
    // the last one can still cancel the write, and held keeps the pair from
    // swapping in the next frame. One full-scale code alone is written as
    // usual: near full scale the fs/2 alternation reaches a rail every other
    // frame, and holding those frames would leave their error unshaped.
    wire top = ({raised, up_p[4:0]} == 8'd255);
    wire bottom = ({raised, up_p[4:0]} == 8'd0);
    assign hold_write = (top && last_top) || (bottom && last_bottom);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            held        <= 1'b0;
            last_top    <= 1'b0;
            last_bottom <= 1'b0;
        end else if (!run_next) begin
            held        <= 1'b0;
            last_top    <= 1'b0;
            last_bottom <= 1'b0;
        end else if (run && cycle == 10) begin
            held        <= hold_write;
            last_top    <= top;
            last_bottom <= bottom;
        end

    // pd drops valid at once. pd_seen, set by any pd seen at an edge, keeps
    // it low until valid_q has been cleared, so the two never move together
    // and a pulse shorter than a frame gives one clean drop.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) pd_seen <= 1'b1;
        else        pd_seen <= pd | (pd_seen & valid_q);

    assign valid = valid_q & ~pd & ~pd_seen;

endmodule
