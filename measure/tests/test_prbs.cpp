#include <set>

#include "check.hpp"
#include "measure/common.hpp"
#include "measure/prbs.hpp"

using namespace measure;

// first word by hand from b(0..6) = 1 and b(n) = b(n-6) xor b(n-7):
//   b0..b6    1111111
//   b7..b12   000000     (1 xor 1)
//   b13       1          (b7 xor b6)
//   b14..b18  00000
//   b19..b20  11         (b13 xor b12, b14 xor b13)
//   b21..b31  0000 1 0 1 000 1
//   b32..b47  1110 0100 0101 1001
//   b48..b63  1101 0100 1111 1010
// nibble q is b(4q) + 2 b(4q+1) + 4 b(4q+2) + 8 b(4q+3), so from b0 upwards the nibbles are
//   f 7 0 2 8 1 a 8 7 2 a 9 b 2 f 5
// and the word printed msb first is 5f2b9a278a18207f
TEST_CASE(first_word)
{
    CHECK_EQUAL(prbs7_words(1).front(), std::uint64_t{0x5f2b9a278a18207fULL});
}

// pairs (g1 g0) of the first word from b0 upwards:
//   11 11 11 10 00 00 01 00 00 01 10 00 01 01 00 01
//   11 10 01 00 01 01 10 01 11 01 01 00 11 11 10 10
// become (b1 b0) = (g1, g1 xor g0):
//   10 10 10 11 00 00 01 00 00 01 11 00 01 01 00 01
//   10 11 01 00 01 01 11 01 10 01 01 00 10 10 11 11
// so the nibbles from bit 0 are 5 d 0 2 8 3 a 8 d 2 a b 9 2 5 f
TEST_CASE(binary_first_word)
{
    CHECK_EQUAL(gray_to_binary(prbs7_words(1).front()), std::uint64_t{0xf529ba2d8a3820d5ULL});
}

TEST_CASE(seed_bits_first)
{
    const auto bits = prbs7_bits(14);
    for (int n = 0; n < 7; ++n)
        CHECK_EQUAL(bits[n], 1);
    for (int n = 7; n < 13; ++n)
        CHECK_EQUAL(bits[n], 0);
    CHECK_EQUAL(bits[13], 1);
}

TEST_CASE(period_127)
{
    const auto bits = prbs7_bits(4 * prbs7_period);
    for (std::size_t n = 0; n + prbs7_period < bits.size(); ++n)
        CHECK_EQUAL(bits[n + prbs7_period], bits[n]);
    for (int shift = 1; shift < prbs7_period; ++shift) {
        bool differs = false;
        for (int n = 0; n < prbs7_period && !differs; ++n)
            differs = bits[n + shift] != bits[n];
        CHECK(differs);
    }
}

TEST_CASE(every_state_once)
{
    const auto bits = prbs7_bits(prbs7_period + 6);
    std::set<int> states;
    int ones = 0;
    for (int n = 0; n < prbs7_period; ++n) {
        int state = 0;
        for (int i = 0; i < 7; ++i)
            state = (state << 1) | bits[n + i];
        states.insert(state);
        ones += bits[n];
    }
    CHECK_EQUAL(states.size(), std::size_t{127});
    CHECK(!states.count(0));
    CHECK_EQUAL(ones, 64);
}

TEST_CASE(word_period_127)
{
    const auto words = prbs7_words(2 * prbs7_period);
    for (int w = 0; w < prbs7_period; ++w)
        CHECK_EQUAL(words[w + prbs7_period], words[w]);
    const std::set<std::uint64_t> distinct(words.begin(), words.begin() + prbs7_period);
    CHECK_EQUAL(distinct.size(), std::size_t{127});
}

TEST_CASE(gray_levels)
{
    // pair value is 2 msb + lsb
    CHECK_EQUAL(gray_level(0), -3);
    CHECK_EQUAL(gray_level(1), -1);
    CHECK_EQUAL(gray_level(3), 1);
    CHECK_EQUAL(gray_level(2), 3);
}

TEST_CASE(pair_bit_order)
{
    // symbol 1 holds msb = 1 at bit 2 and lsb = 0 at bit 3
    const std::uint64_t word = 0x4;
    CHECK_EQUAL(gray_pair(word, 1), 2);
    CHECK_EQUAL(gray_pair(word, 0), 0);
    CHECK_EQUAL(gray_pair(std::uint64_t{1} << 63, 31), 1);
}

TEST_CASE(first_word_levels)
{
    // pairs (b0 b1) (b2 b3) ... = 11 11 11 10 00 00 01
    const auto levels = symbol_levels(prbs7_words(1));
    const int expected[] = {1, 1, 1, 3, -3, -3, -1};
    CHECK_EQUAL(levels.size(), std::size_t{32});
    for (int k = 0; k < 7; ++k)
        CHECK_EQUAL(levels[k], expected[k]);
}

TEST_CASE(binary_pairs)
{
    // gray msb,lsb 00 01 11 10 become binary b1,b0 00 01 10 11 at symbols 0..3
    CHECK_EQUAL(gray_to_binary(0x78), std::uint64_t{0xd8});

    const int gray_msb[4] = {0, 0, 1, 1};
    const int gray_lsb[4] = {0, 1, 1, 0};
    const int binary_b1[4] = {0, 0, 1, 1};
    const int binary_b0[4] = {0, 1, 0, 1};
    for (int k = 0; k < 32; ++k)
        for (int p = 0; p < 4; ++p) {
            const std::uint64_t gray = (std::uint64_t(gray_msb[p]) << (2 * k)) |
                                       (std::uint64_t(gray_lsb[p]) << (2 * k + 1));
            const std::uint64_t binary = (std::uint64_t(binary_b1[p]) << (2 * k)) |
                                         (std::uint64_t(binary_b0[p]) << (2 * k + 1));
            CHECK_EQUAL(gray_to_binary(gray), binary);
            const int level = 2 * (2 * binary_b1[p] + binary_b0[p]) - 3;
            CHECK_EQUAL(gray_level(gray_pair(gray, k)), level);
        }
}

int main(int argc, char** argv) { return check::main(argc, argv); }
