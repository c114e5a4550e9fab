// xorshift64* generator with a Box-Muller normal, the same in Icarus and Verilator
package model_random;

    function automatic longint unsigned next_state(longint unsigned state);
        longint unsigned x = state;
        x = x ^ (x >> 12);
        x = x ^ (x << 25);
        x = x ^ (x >> 27);
        return x;
    endfunction

    function automatic real uniform(longint unsigned state);
        longint unsigned mixed = state * 64'h2545F4914F6CDD1D;
        return (real'(mixed >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // a normal draw from two successive states
    function automatic real normal(longint unsigned first, longint unsigned second);
        return $sqrt(-2.0 * $ln(uniform(first))) * $cos(6.283185307179586 * uniform(second));
    endfunction

    function automatic longint unsigned seed_state(int seed, int stream);
        longint unsigned x = 64'h9E3779B97F4A7C15 ^ (longint'(seed) << 20) ^ longint'(stream);
        for (int i = 0; i < 8; i++)
            x = next_state(x);
        return x;
    endfunction

endpackage
