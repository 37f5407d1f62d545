// SHA-256 of the deck digest
#include "common/sha256.h"

#include <gtest/gtest.h>

#include <string>

using huceff::Sha256;
using huceff::sha256_hex;

// The examples of FIPS 180-2, appendix B: one block, two blocks and a long message
TEST(Sha256, StandardExamples) {
    EXPECT_EQ(sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
    EXPECT_EQ(sha256_hex("abcdbcdecdefdefgefghfghighijhijkijkljklmklmnlmnomnopnopq"),
              "248d6a61d20638b8e5c026930c3e6039a33ce45964ff2167f6ecedd419db06c1");
    EXPECT_EQ(sha256_hex(std::string(1000000, 'a')), "cdc76e5c9914fb9281a1c7e284d73e67f1809a48a497200e046d39ccc7112cd0");
}

// Lengths on either side of the padding's spare block, as coreutils' sha256sum gives them
TEST(Sha256, PaddingLengths) {
    EXPECT_EQ(sha256_hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
    EXPECT_EQ(sha256_hex(std::string(55, 'a')), "9f4390f8d30c2dd92ec9f095b65e2b9ae9b0a925a5258e241c9f1e910f734318");
    EXPECT_EQ(sha256_hex(std::string(63, 'a')), "7d3e74a05d7db15bce4ad9ec0658ea98e3f06eeecf16b4c6fff2da457ddc2f34");
    EXPECT_EQ(sha256_hex(std::string(64, 'a')), "ffe054fe7ae0cb6dc65c3af9b61d5209f439851db43d0ba5997337df154668eb");
}

TEST(Sha256, PiecesGiveTheWholeDigest) {
    std::string message(1000000, 'a');
    Sha256 hash;
    for (size_t at = 0, piece = 1; at < message.size(); at += piece, piece = piece % 97 + 1)
        hash.update(std::string_view(message).substr(at, piece));
    EXPECT_EQ(hash.hex(), "cdc76e5c9914fb9281a1c7e284d73e67f1809a48a497200e046d39ccc7112cd0");
}

TEST(Sha256, NoUpdateAfterTheDigest) {
    Sha256 hash;
    hash.update("abc");
    hash.hex();
    EXPECT_THROW(hash.update("d"), std::logic_error);
    EXPECT_THROW(hash.hex(), std::logic_error);
}
