// efuse_link: intact conductance of a silicided poly link, switched off once the link blows
`include "disciplines.vams"

module efuse_link(a, b);
    inout a, b;
    electrical a, b;

    // blow count, 0 intact, 1.0 a full count, about 1.19 once blown
    electrical count;

    parameter real r_intact = 75 from (0:inf);
    parameter real r_blown = 20k from (0:inf);
    parameter integer blown = 0 from [0:1];
    parameter real blow_current = 8m from (0:inf);
    parameter real blow_time = 0.5u from (0:inf);

    // Cooling time of the link, which sets how fast a count that fell short decays. The link
    // loses its heat through the field oxide around it, and in oxide (diffusivity near
    // 0.9 um^2/us) heat spreads about 1.3 um in 2 us, a few times the oxide's thickness, so
    // the link is back near the substrate temperature within a few of these. A pulse that
    // falls short then leaves less than 1 % of its count after 10 us.
    parameter real cool_time = 2u from (0:inf);

    // step widths
    // The current step is 2 % of the blow current, so 0.9 and 1.1 times it sit 5 widths away.
    // The count steps are 1 % of a full count, about 5 ns of a 0.5 us blow.
    parameter real current_width = 0.02 from (0:inf);
    parameter real timer_width = 0.01 from (0:inf);

    // scale of the count node's equation, so its currents sit far above abstol
    parameter real timer_scale = 1m from (0:inf);

    real g_blown, g_extra, opened, current, over, latch, run, top, cool, leak;

    // smooth step from 0 to 1
    // The argument is clamped to +-40, where tanh is 1 to double precision. A Newton step that
    // overshoots to tens of volts otherwise sends exp() to infinity and tanh to NaN, and the
    // NaN stays in the solution, so the step is cut until 'timestep too small'.
    analog function real smooth_step;
        input x;
        real x;
        begin
            smooth_step = 0.5 * (1 + tanh(min(max(x, -40), 40)));
        end
    endfunction

    analog begin
        g_blown = 1 / r_blown;
        g_extra = 1 / r_intact - g_blown;

        // Smooth steps of bounded argument, so every derivative is exact and finite.
        // The link opens between counts of 1.01 and 1.09, so it carries its full current
        // until the count has latched. At 1.0 its conductance is within 0.01 % of intact.
        if (blown)
            opened = 1;
        else
            opened = smooth_step((V(count) - 1.05) / timer_width);

        I(a, b) <+ V(a, b) * g_extra * (1 - opened);

        // The count follows the present link current, so a blown link with the program
        // voltage across it does not count on. The square keeps the step smooth at zero.
        current = V(a, b) * (g_blown + g_extra * (1 - opened));
        over = smooth_step((current * current - blow_current * blow_current)
                           / (2 * current_width * blow_current * blow_current));

        // Only a full count latches. Past 1.0 the count runs on to its top by itself,
        // because the current falls below blow_current as the link opens. The latch is
        // centred one step above 1.0, so that with the cooling against it a count runs on
        // only from about 1.0 (0.995 to 1.003 for blow times of 0.1 to 0.5 us).
        latch = smooth_step((V(count) - 1.0 - timer_width) / timer_width);
        run = 1 - (1 - over) * (1 - latch);
        top = smooth_step((1.16 - V(count)) / timer_width);

        // Below the blow current and short of the latch, the count decays with the
        // cooling time.
        cool = (1 - run) * V(count) * blow_time / cool_time;

        // A leak of a thousandth of the count rate holds a blown count just below its top.
        leak = 1e-3 * V(count);

        // The operating point holds the count at zero. With the latch, the count has a second
        // stable DC state (blown), and Newton could land in it.
        if (analysis("static"))
            I(count) <+ timer_scale * V(count);
        else
            I(count) <+ timer_scale * (blow_time * ddt(V(count)) - run * top + cool + leak);
    end
endmodule
