// Mauve behavioural model

`include "constants.vams"
`include "disciplines.vams"

// Transconductor side
// Each side is a full cubic about its own operating point in its own v_gs (x), v_ds (y)
// and v_bs (z), since DEG and the auxiliary sources carry most of the input and move the
// device's drain and body voltages as much as its gate voltage. The coefficient cIJK
// multiplies x^I y^J z^K.
// Beyond their limits the offsets of the nonlinear terms level off smoothly, because a
// cubic fitted over +-40 mV turns back further out and would give the operating point a
// second solution. The bend is of ninth order, so it moves no term up to the cubic. The
// nonlinear terms see their offsets advanced in time by 'advance', a fitted figure that
// sets the phase of the IM3 current against the fundamental and stands for what the
// linearised charges leave out. It has no part in the operating point. The capacitances are
// the device's own charge derivatives at the operating point, the intrinsic ones as a
// matrix, because the channel charge is not shared alike between source and drain.
module mauve_gm(d, g, s, b);
    inout d, g, s, b;
    electrical d, g, s, b;
    electrical xa, ya, za;
    parameter real vgs0 = 0;
    parameter real vds0 = 0;
    parameter real vbs0 = 0;
    parameter real c000 = 0;
    parameter real c100 = 0;
    parameter real c010 = 0;
    parameter real c001 = 0;
    parameter real c200 = 0;
    parameter real c020 = 0;
    parameter real c002 = 0;
    parameter real c110 = 0;
    parameter real c101 = 0;
    parameter real c011 = 0;
    parameter real c300 = 0;
    parameter real c030 = 0;
    parameter real c003 = 0;
    parameter real c210 = 0;
    parameter real c201 = 0;
    parameter real c120 = 0;
    parameter real c021 = 0;
    parameter real c102 = 0;
    parameter real c012 = 0;
    parameter real c111 = 0;
    parameter real advance = 0;
    parameter real cgg = 0;
    parameter real cgd = 0;
    parameter real cgs = 0;
    parameter real cdg = 0;
    parameter real cdd = 0;
    parameter real cds = 0;
    parameter real csg = 0;
    parameter real csd = 0;
    parameter real css = 0;
    parameter real cgso = 0 from [0:inf);
    parameter real cgdo = 0 from [0:inf);
    parameter real cgbo = 0 from [0:inf);
    parameter real cjd = 0 from [0:inf);
    parameter real cjs = 0 from [0:inf);
    parameter real xmax = 0.1 from (0:inf);
    parameter real ymax = 0.2 from (0:inf);
    parameter real zmax = 0.2 from (0:inf);
    real x, y, z, xl, yl, zl;

    // level an offset off smoothly beyond its limit
    analog function real level;
        input u, limit;
        real u, limit;
        begin
            level = u / pow(1 + pow(u / limit, 8), 0.125);
        end
    endfunction

    analog begin
        xl = V(g, s) - vgs0;
        yl = V(d, s) - vds0;
        zl = V(b, s) - vbs0;

        // offsets that drive the nonlinear terms, advanced in time by the fitted advance
        V(xa) <+ xl + advance * ddt(xl);
        V(ya) <+ yl + advance * ddt(yl);
        V(za) <+ zl + advance * ddt(zl);
        x = level(V(xa), xmax);
        y = level(V(ya), ymax);
        z = level(V(za), zmax);

        // drain current, linear terms on the offsets themselves
        I(d, s) <+ c000 + c100 * xl + c010 * yl + c001 * zl
            + c200 * x * x + c020 * y * y + c002 * z * z
            + c110 * x * y + c101 * x * z + c011 * y * z
            + c300 * x * x * x + c030 * y * y * y + c003 * z * z * z
            + c210 * x * x * y + c201 * x * x * z + c120 * x * y * y
            + c021 * y * y * z + c102 * x * z * z + c012 * y * z * z
            + c111 * x * y * z;

        // keep a DC path through the device where the offsets have levelled off
        I(d, s) <+ 1e-6 * V(d, s);

        // intrinsic charges, linear about the operating point and not reciprocal
        I(g, b) <+ ddt(cgg * V(g, b) + cgd * V(d, b) + cgs * V(s, b));
        I(d, b) <+ ddt(cdg * V(g, b) + cdd * V(d, b) + cds * V(s, b));
        I(s, b) <+ ddt(csg * V(g, b) + csd * V(d, b) + css * V(s, b));

        // overlaps and junctions
        I(g, s) <+ cgso * ddt(V(g, s));
        I(g, d) <+ cgdo * ddt(V(g, d));
        I(g, b) <+ cgbo * ddt(V(g, b));
        I(d, b) <+ cjd * ddt(V(d, b));
        I(s, b) <+ cjs * ddt(V(s, b));
    end
endmodule

// Switching pair of the quad
// The pair draws i_in from its common source as two common-gate devices of a smooth
// square law, so the summing node dips at each LO crossing as it does in the quad, and
// commutates it with tanh(v_LO / V_s). Each switch conducts with its own V_DS: below
// vk, the edge of saturation, its current falls as in triode, with the edge rounded over
// a share knee_width of vk, and lambda is its channel-length modulation.
module mauve_quad_pair(da, db, s, ga, gb, b);
    inout da, db, s, ga, gb, b;
    electrical da, db, s, ga, gb, b;
    parameter real k = 1e-3 from (0:inf);
    parameter real vt = 0.4;
    parameter real phi = 0.05 from (0:inf);
    parameter real vs = 0.2 from (0:inf);
    parameter real vk = 0.1 from (0:inf);
    parameter real knee_width = 0.05 from (0:inf);
    parameter real lambda = 0;
    parameter real cgs = 0 from [0:inf);
    parameter real cgd = 0 from [0:inf);
    parameter real cdb = 0 from [0:inf);
    parameter real csb = 0 from [0:inf);
    real v_lo, overdrive_a, overdrive_b, i_in, share, conduct_a, conduct_b;

    // smooth max(u, 0), linear above 30 to keep exp in range
    analog function real softplus;
        input u;
        real u;
        begin
            if (u > 30)
                softplus = u;
            else
                softplus = ln(1 + exp(u));
        end
    endfunction

    analog begin
        v_lo = V(ga, gb);

        // common-gate input
        overdrive_a = phi * softplus((V(ga, s) - vt) / phi);
        overdrive_b = phi * softplus((V(gb, s) - vt) / phi);
        i_in = k * (overdrive_a * overdrive_a + overdrive_b * overdrive_b);

        // commutation
        share = tanh(v_lo / vs);

        // conduction with each switch's own V_DS, falling as (1 - v_ds / vk)^2 below vk
        conduct_a = (1 - pow(knee_width * softplus((vk - V(da, s)) / (vk * knee_width)), 2))
            * (1 + lambda * V(da, s));
        conduct_b = (1 - pow(knee_width * softplus((vk - V(db, s)) / (vk * knee_width)), 2))
            * (1 + lambda * V(db, s));
        I(da, s) <+ 0.5 * i_in * (1 + share) * conduct_a;
        I(db, s) <+ 0.5 * i_in * (1 - share) * conduct_b;

        // device capacitances, one switch per gate
        I(ga, s) <+ cgs * ddt(V(ga, s));
        I(gb, s) <+ cgs * ddt(V(gb, s));
        I(ga, da) <+ cgd * ddt(V(ga, da));
        I(gb, db) <+ cgd * ddt(V(gb, db));
        I(da, b) <+ cdb * ddt(V(da, b));
        I(db, b) <+ cdb * ddt(V(db, b));
        I(s, b) <+ csb * ddt(V(s, b));
    end
endmodule

// Range switch
// A static NMOS switch as its on-conductance, on when RANGE is low or, with active_high,
// when a phase trim pin is high
module mauve_range_switch(d, s, ctl, b);
    inout d, s, ctl, b;
    electrical d, s, ctl, b;
    parameter real gon = 1e-3 from (0:inf);
    parameter real vth = 0.9;
    parameter integer active_high = 0 from [0:1];
    parameter real cdb = 0 from [0:inf);
    parameter real csb = 0 from [0:inf);
    real on;

    analog begin
        on = 0.5 * (1 + (2 * active_high - 1) * tanh((V(ctl, b) - vth) / 0.1));
        I(d, s) <+ (gon * on + 1e-9) * V(d, s);
        I(d, b) <+ cdb * ddt(V(d, b));
        I(s, b) <+ csb * ddt(V(s, b));
    end
endmodule
