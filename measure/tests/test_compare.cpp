#include "check.hpp"
#include "measure/common.hpp"
#include "measure/compare.hpp"
#include "measure/prbs.hpp"

using namespace measure;

namespace {

std::vector<int> pairs_of(const std::vector<std::uint64_t>& words)
{
    std::vector<int> pairs;
    for (const auto word : words)
        for (int k = 0; k < word_symbols; ++k)
            pairs.push_back(gray_pair(word, k));
    return pairs;
}

std::uint64_t with_pair(std::uint64_t word, int k, int pair)
{
    word &= ~(std::uint64_t{3} << (2 * k));
    word |= std::uint64_t(pair >> 1) << (2 * k);
    word |= std::uint64_t(pair & 1) << (2 * k + 1);
    return word;
}

// received symbol m carries sent symbol m - delay; symbols before the data are filled with level -3
std::vector<std::uint64_t> delayed_copy(const std::vector<std::uint64_t>& sent, long delay, std::size_t count)
{
    const auto pairs = pairs_of(sent);
    std::vector<std::uint64_t> received(count, 0);
    for (long m = 0; m < static_cast<long>(count) * word_symbols; ++m) {
        const long n = m - delay;
        if (n >= 0 && n < static_cast<long>(pairs.size()))
            received[m / word_symbols] = with_pair(received[m / word_symbols], m % word_symbols, pairs[n]);
    }
    return received;
}

std::vector<std::uint64_t> random_words(std::size_t count)
{
    std::uint64_t state = 7;
    std::vector<std::uint64_t> words;
    for (std::size_t i = 0; i < count; ++i) {
        state += 0x9e3779b97f4a7c15ULL;
        std::uint64_t z = state;
        z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
        z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
        words.push_back(z ^ (z >> 31));
    }
    return words;
}

std::uint64_t flip_pair(std::uint64_t word, int k) { return word ^ (std::uint64_t{1} << (2 * k)); }

}  // namespace

TEST_CASE(rotated_delayed_copy)
{
    const auto sent = prbs7_words(12);
    const auto received = delayed_copy(sent, 2 * 32 + 5, 10);
    const auto result = align_words(sent, received, 3);
    CHECK_EQUAL(result.errors, 0L);
    CHECK_EQUAL(result.symbols, 7L * 32);
    CHECK_EQUAL(result.rotation, 5);
    CHECK_EQUAL(result.latency_words, 2L);
}

TEST_CASE(partial_first_word)
{
    // word 2 holds symbols 64..95 of which 69..95 carry data
    const auto sent = prbs7_words(12);
    const auto received = delayed_copy(sent, 69, 10);
    const auto result = align_words(sent, received, 2);
    CHECK_EQUAL(result.errors, 0L);
    CHECK_EQUAL(result.symbols, 320L - 69);
    CHECK_EQUAL(result.rotation, 5);
    CHECK_EQUAL(result.latency_words, 2L);
}

TEST_CASE(partial_last_word)
{
    // six sent words end at received symbol 69 + 192 = 261, inside word 8
    const auto sent = prbs7_words(6);
    const auto received = delayed_copy(sent, 69, 9);
    const auto result = align_words(sent, received, 3);
    CHECK_EQUAL(result.errors, 0L);
    CHECK_EQUAL(result.symbols, 261L - 96);
    CHECK_EQUAL(result.rotation, 5);
    CHECK_EQUAL(result.latency_words, 2L);
}

TEST_CASE(three_planted_errors)
{
    const auto sent = prbs7_words(12);
    auto received = delayed_copy(sent, 2 * 32 + 5, 10);
    received[3] = flip_pair(received[3], 0);
    received[6] = flip_pair(received[6], 17);
    received[9] = flip_pair(received[9], 31);
    const auto result = align_words(sent, received, 3);
    CHECK_EQUAL(result.errors, 3L);
    CHECK_EQUAL(result.symbols, 7L * 32);
    CHECK_EQUAL(result.rotation, 5);
    CHECK_EQUAL(result.latency_words, 2L);
}

TEST_CASE(error_in_warmup_ignored)
{
    const auto sent = prbs7_words(12);
    auto received = delayed_copy(sent, 2 * 32 + 5, 10);
    received[2] = ~received[2];
    const auto result = align_words(sent, received, 3);
    CHECK_EQUAL(result.errors, 0L);
}

TEST_CASE(no_delay)
{
    const auto sent = prbs7_words(8);
    const auto result = align_words(sent, sent, 0);
    CHECK_EQUAL(result.errors, 0L);
    CHECK_EQUAL(result.symbols, 8L * 32);
    CHECK_EQUAL(result.rotation, 0);
    CHECK_EQUAL(result.latency_words, 0L);
}

TEST_CASE(largest_delay)
{
    // warm-up of 3 allows delays up to 127 symbols, here latency 3 and rotation 31
    const auto sent = random_words(12);
    const auto received = delayed_copy(sent, 127, 10);
    const auto result = align_words(sent, received, 3);
    CHECK_EQUAL(result.errors, 0L);
    CHECK_EQUAL(result.symbols, 320L - 127);
    CHECK_EQUAL(result.rotation, 31);
    CHECK_EQUAL(result.latency_words, 3L);
}

TEST_CASE(prbs_delay_127)
{
    // the filler in symbols 96..126 tells a delay of 127 from none
    const auto sent = prbs7_words(12);
    const auto received = delayed_copy(sent, 127, 10);
    const auto result = align_words(sent, received, 3);
    CHECK_EQUAL(result.errors, 0L);
    CHECK_EQUAL(result.symbols, 320L - 127);
    CHECK_EQUAL(result.rotation, 31);
    CHECK_EQUAL(result.latency_words, 3L);
}

TEST_CASE(prbs_alias)
{
    // with the filler inside the warm-up, prbs7 repeating every 127 symbols makes both delays
    // fit equally, and the smaller is reported
    const auto sent = prbs7_words(12);
    const auto received = delayed_copy(sent, 127, 10);
    const auto result = align_words(sent, received, 4);
    CHECK_EQUAL(result.errors, 0L);
    CHECK_EQUAL(result.symbols, 6L * 32);
    CHECK_EQUAL(result.rotation, 0);
    CHECK_EQUAL(result.latency_words, 0L);
}

TEST_CASE(wrong_stream)
{
    const auto sent = prbs7_words(12);
    auto received = delayed_copy(sent, 2 * 32 + 5, 10);
    for (auto& word : received)
        word = ~word;
    const auto result = align_words(sent, received, 3);
    CHECK(result.symbols >= 7L * 32);
    CHECK(result.errors > result.symbols / 2);
}

TEST_CASE(nothing_after_warmup)
{
    const auto sent = prbs7_words(12);
    const auto received = delayed_copy(sent, 69, 4);
    CHECK_THROWS(align_words(sent, received, 4));
    CHECK_EQUAL(align_words(sent, received, 3).symbols, 32L);
}

TEST_CASE(received_longer_than_sent)
{
    const auto sent = prbs7_words(3);
    const auto received = delayed_copy(sent, 0, 6);
    CHECK_THROWS(align_words(sent, received, 0));
}

TEST_CASE(no_sent_words)
{
    const auto received = prbs7_words(3);
    CHECK_THROWS(align_words({}, received, 0));
}

int main(int argc, char** argv) { return check::main(argc, argv); }
