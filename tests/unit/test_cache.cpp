// Cache module tests
#include "support.h"

#include "cache/digest.h"
#include "cache/sha256.h"
#include "cache/store.h"
#include "kit/catalogue.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <unistd.h>

#include <algorithm>
#include <chrono>
#include <iostream>
#include <optional>
#include <stdexcept>

using namespace ugli;
using namespace test_support;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string version = "ngspice-45";
const std::string options = ".options reltol=1e-4 abstol=1e-15 gmin=1e-15";
const std::string measurement = std::string(64, 'a');

std::filesystem::path cases()
{
    return std::filesystem::path(UGLI_SOURCE_DIR) / "tests" / "cases" / "cache";
}

// The value of a usable entry, nothing for a miss; a refused entry throws
std::optional<std::string> stored_value(const Store& store, const std::string& key)
{
    const Lookup lookup = store.find(key);
    if (lookup.status == Lookup::Status::rejected)
        throw std::runtime_error("cache entry " + key + " is refused: " + lookup.reason);
    if (!lookup.hit())
        return std::nullopt;
    return lookup.value;
}

std::size_t entries_in(const std::filesystem::path& directory)
{
    return static_cast<std::size_t>(std::distance(std::filesystem::directory_iterator(directory),
                                                  std::filesystem::directory_iterator()));
}

// Names that start with a dot, as a temporary of an entry does
std::size_t temporaries_in(const std::filesystem::path& directory)
{
    std::size_t count = 0;
    for (const auto& item : std::filesystem::directory_iterator(directory))
        if (item.path().filename().string().front() == '.')
            ++count;
    return count;
}

bool holds(const DigestSet& set, const std::filesystem::path& path, const std::string& section = "")
{
    const auto& files = set.files();
    return std::any_of(files.begin(), files.end(), [&](const FileDigest& file) {
        return file.path == path.lexically_normal().string() && file.section == section;
    });
}

// A copy of tests/cases/cache under the build's temporary folder, removed afterwards
class Workspace {
public:
    explicit Workspace(const std::string& name)
        : root_(std::filesystem::path(UGLI_BINARY).parent_path() / "tmp" /
                ("cache_" + name + "_" + std::to_string(::getpid())))
    {
        std::filesystem::remove_all(root_);
        std::filesystem::create_directories(root_);
        std::filesystem::copy(cases(), root_ / "models", std::filesystem::copy_options::recursive);
    }

    ~Workspace() { std::filesystem::remove_all(root_); }

    const std::filesystem::path& root() const { return root_; }
    std::filesystem::path models() const { return root_ / "models"; }
    std::string deck() const { return read_text(models() / "deck.sp"); }

private:
    std::filesystem::path root_;
};

}  // namespace

TEST_CASE("sha256 matches the published vectors", "[cache]")
{
    CHECK(sha256_hex("abc") == "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
    CHECK(sha256_hex("") == "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
    CHECK(sha256_hex("abcdbcdecdefdefgefghfghighijhijkijkljklmklmnlmnomnopnopq") ==
          "248d6a61d20638b8e5c026930c3e6039a33ce45964ff2167f6ecedd419db06c1");
}

TEST_CASE("sha256 of a file equals that of its content", "[cache]")
{
    const auto path = cases() / "shared.spice";
    CHECK(sha256_file(path) == sha256_hex(read_text(path)));

    // Name a missing or unreadable file
    CHECK_THROWS_AS(sha256_file(cases() / "absent.spice"), InputError);
    CHECK_THROWS_WITH(sha256_file(cases() / "absent.spice"), ContainsSubstring("absent.spice"));
    CHECK_THROWS_AS(sha256_file(cases() / "tt"), InputError);
}

TEST_CASE("digest set follows the selected section recursively", "[cache]")
{
    const Workspace workspace("recursion");
    const auto models = workspace.models();
    const DigestSet set = DigestSet::take(workspace.deck(), models);

    SECTION("every reached file in first-seen order")
    {
        const std::vector<std::pair<std::filesystem::path, std::string>> expected = {
            {models / "models.lib", "tt"},
            {models / "tt" / "params.spice", ""},
            {models / "nested" / "mobility.spice", ""},
            {models / "shared.spice", ""},
            {models / "cells.spice", ""},
        };
        REQUIRE(set.files().size() == expected.size());
        for (std::size_t i = 0; i < expected.size(); ++i) {
            CHECK(set.files()[i].path == expected[i].first.string());
            CHECK(set.files()[i].section == expected[i].second);
        }
    }

    SECTION("a library is digested whole")
    {
        CHECK(set.files().front().sha256 == sha256_file(models / "models.lib"));
        CHECK(set.files()[2].sha256 == sha256_file(models / "nested" / "mobility.spice"));
    }

    SECTION("only the selected section is followed")
    {
        CHECK_FALSE(holds(set, models / "ff" / "params.spice"));

        const DigestSet fast = DigestSet::take(replace_once(workspace.deck(), " tt\n", " ff\n"), models);
        CHECK(holds(fast, models / "models.lib", "ff"));
        CHECK(holds(fast, models / "ff" / "params.spice"));
        CHECK_FALSE(holds(fast, models / "tt" / "params.spice"));
        CHECK_FALSE(holds(fast, models / "nested" / "mobility.spice"));
    }

    SECTION("the references of one section")
    {
        const auto includes = find_includes(read_text(models / "models.lib"), models, "FF", "models.lib");
        REQUIRE(includes.size() == 2);
        CHECK(includes[0].path == models / "ff" / "params.spice");
        CHECK(includes[1].path == models / "shared.spice");
        CHECK(includes[1].section.empty());
        CHECK(find_includes(read_text(models / "models.lib"), models).empty());
    }

    SECTION("a file reached twice is listed once")
    {
        const std::string deck = replace_once(workspace.deck(), ".end\n", ".include shared.spice\n.end\n");
        CHECK(DigestSet::take(deck, models) == set);
    }

    SECTION("keywords and sections ignore case, paths may be quoted")
    {
        const std::string deck = ".LIB models.lib TT\n.include \"cells.spice\"\n";
        CHECK(DigestSet::take(deck, models) == set);
        CHECK(DigestSet::take(deck, models).combined() == set.combined());
    }

    SECTION("a nested relative path resolves against its own folder")
    {
        const std::string deck = ".include 'tt/params.spice'\n";
        const DigestSet nested = DigestSet::take(deck, models);
        REQUIRE(nested.files().size() == 2);
        CHECK(nested.files()[1].path == (models / "nested" / "mobility.spice").string());
    }
}

TEST_CASE("a missing include names the file and its includer", "[cache]")
{
    const Workspace workspace("missing");
    const auto models = workspace.models();

    SECTION("nested two levels down")
    {
        std::filesystem::remove(models / "nested" / "mobility.spice");
        CHECK_THROWS_AS(DigestSet::take(workspace.deck(), models), InputError);
        CHECK_THROWS_WITH(DigestSet::take(workspace.deck(), models),
                          ContainsSubstring("nested/mobility.spice") && ContainsSubstring("tt/params.spice"));
    }

    SECTION("included from an included file")
    {
        CHECK_THROWS_WITH(DigestSet::take(".include broken.spice\n", models),
                          ContainsSubstring("absent.spice") && ContainsSubstring("broken.spice"));
    }

    SECTION("included from the deck")
    {
        CHECK_THROWS_WITH(DigestSet::take(".inc nofile.spice\n", models),
                          ContainsSubstring("nofile.spice") && ContainsSubstring("the deck"));
    }

    SECTION("an unknown section")
    {
        CHECK_THROWS_AS(DigestSet::take(".lib models.lib ss\n", models), InputError);
        CHECK_THROWS_WITH(DigestSet::take(".lib models.lib ss\n", models),
                          ContainsSubstring("ss") && ContainsSubstring("models.lib"));
    }

    SECTION("a garbled reference")
    {
        CHECK_THROWS_AS(DigestSet::take(".include\n", models), InputError);
        CHECK_THROWS_AS(DigestSet::take(".lib\n", models), InputError);
    }
}

TEST_CASE("cache key follows every input", "[cache]")
{
    const Workspace workspace("key");
    const auto models = workspace.models();
    const std::string deck = workspace.deck();
    const DigestSet digests = DigestSet::take(deck, models);
    const std::string key = cache_key(deck, models, digests, version, options, measurement);

    SECTION("the same inputs give the same key")
    {
        CHECK(key.size() == 64);
        CHECK(cache_key(deck, models, DigestSet::take(deck, models), version, options, measurement) == key);
    }

    SECTION("a model file changed under the same name")
    {
        const auto mobility = models / "nested" / "mobility.spice";
        write_text(mobility, replace_once(read_text(mobility), "kp_n=110u", "kp_n=112u"));
        const DigestSet changed = DigestSet::take(deck, models);
        CHECK(changed != digests);
        CHECK(cache_key(deck, models, changed, version, options, measurement) != key);
    }

    SECTION("the library file itself changed")
    {
        append_text(models / "models.lib", "* new drop\n");
        CHECK(cache_key(deck, models, DigestSet::take(deck, models), version, options, measurement) != key);
    }

    SECTION("a file outside the selected section changed")
    {
        append_text(models / "ff" / "params.spice", ".param extra=1\n");
        CHECK(cache_key(deck, models, DigestSet::take(deck, models), version, options, measurement) == key);
    }

    SECTION("a comment in the deck changed")
    {
        const std::string edited = replace_once(deck, "* supply and input", "* supply and inputs");
        CHECK(cache_key(edited, models, DigestSet::take(edited, models), version, options, measurement) != key);
    }

    SECTION("another ngspice version or option line")
    {
        CHECK(cache_key(deck, models, digests, "ngspice-44", options, measurement) != key);
        CHECK(cache_key(deck, models, digests, version, ".options reltol=1e-3 abstol=1e-15 gmin=1e-15", measurement) != key);
    }

    SECTION("the measurement sources changed and nothing else")
    {
        const std::string other = std::string(63, '0') + "1";
        CHECK(cache_key(deck, models, digests, version, options, other) != key);
        CHECK(cache_key(deck, models, digests, version, options, measurement) == key);
    }

    SECTION("another section")
    {
        const std::string fast = replace_once(deck, " tt\n", " ff\n");
        CHECK(cache_key(fast, models, DigestSet::take(fast, models), version, options, measurement) != key);
    }

    SECTION("digests of another deck")
    {
        const std::string fast = replace_once(deck, " tt\n", " ff\n");
        CHECK_THROWS_AS(cache_key(fast, models, digests, version, options, measurement), std::invalid_argument);
        CHECK_THROWS_AS(digests.replacement((models / "ff" / "params.spice").string(), ""), std::invalid_argument);
    }

    SECTION("a copy of the same files in another folder gives the same key")
    {
        const Workspace copy("key_copy");
        const std::string copied_deck = copy.deck();
        CHECK(cache_key(copied_deck, copy.models(), DigestSet::take(copied_deck, copy.models()), version, options,
                        measurement) == key);
        append_text(copy.models() / "models.lib", "* new drop\n");
        CHECK(cache_key(copied_deck, copy.models(), DigestSet::take(copied_deck, copy.models()), version, options,
                        measurement) != key);
    }

    SECTION("paths below the PDK root and the project get portable names")
    {
        CHECK(portable_names("/pdk/sky130A/x.lib\t/project/build/a.spice\t/elsewhere/b", "/pdk", "/project") ==
              "$PDK_ROOT/sky130A/x.lib\t$UGLI_ROOT/build/a.spice\t/elsewhere/b");
        CHECK(portable_names("/pdkother/x", "/pdk", "/project") == "/pdkother/x");
    }

    SECTION("a reference stands for its path, section and the files it reaches")
    {
        const std::string text = digests.replacement((models / "models.lib").string(), "TT");
        CHECK_THAT(text, ContainsSubstring((models / "models.lib").string() + "\ttt\t" + digests.files()[0].sha256));
        CHECK_THAT(text, ContainsSubstring(digests.files()[2].sha256));
        CHECK_THAT(text, ContainsSubstring(digests.files()[3].sha256));
        CHECK_THAT(text, !ContainsSubstring(digests.files()[4].sha256));
    }
}

TEST_CASE("differences name changed, appeared and vanished files", "[cache]")
{
    const Workspace workspace("differences");
    const auto models = workspace.models();
    const DigestSet before = DigestSet::take(workspace.deck(), models);
    CHECK(before.differences(before).empty());

    SECTION("a changed file, in both orders")
    {
        append_text(models / "shared.spice", "* touched\n");
        const DigestSet after = DigestSet::take(workspace.deck(), models);
        const std::vector<std::string> expected = {(models / "shared.spice").string()};
        CHECK(before.differences(after) == expected);
        CHECK(after.differences(before) == expected);
    }

    SECTION("an appeared file, vanished in the other order")
    {
        write_text(models / "extra.spice", ".param extra=1\n");
        append_text(models / "tt" / "params.spice", ".include ../extra.spice\n");
        const DigestSet after = DigestSet::take(workspace.deck(), models);
        const std::vector<std::string> forward = {(models / "tt" / "params.spice").string(),
                                                  (models / "extra.spice").string()};
        CHECK(before.differences(after) == forward);
        CHECK(after.differences(before) == forward);
        CHECK(before.combined() != after.combined());
    }
}

TEST_CASE("store writes each entry at once and keeps it at commit", "[cache]")
{
    const Workspace workspace("store");
    const auto models = workspace.models();
    const auto directory = workspace.root() / "store";
    Store store(directory);
    REQUIRE(std::filesystem::is_directory(directory));

    const DigestSet before = DigestSet::take(workspace.deck(), models);
    const std::string first = cache_key(workspace.deck(), models, before, version, options, measurement);
    const std::string second = cache_key(workspace.deck(), models, before, version, options + " itl1=200", measurement);
    store.put(first, "{\"leakage\": 1.25e-12}\n", before);
    store.put(second, "{\"leakage\": 1.5e-12}\n", before);
    std::cout << "cache: entries on disk after two puts and no commit: " << entries_in(directory) << std::endl;

    // Every put is on disk before any commit
    CHECK(store.written() == 2);
    CHECK(entries_in(directory) == 2);
    CHECK(temporaries_in(directory) == 0);
    CHECK(stored_value(Store(directory), first) == std::optional<std::string>("{\"leakage\": 1.25e-12}\n"));
    CHECK(stored_value(Store(directory), second) == std::optional<std::string>("{\"leakage\": 1.5e-12}\n"));

    SECTION("the entry holds its key line, its content line and its value")
    {
        CHECK(read_text(directory / first) == "ugli cache entry " + first + "\ncontent sha256 " +
                                                  sha256_hex("{\"leakage\": 1.25e-12}\n") +
                                                  "\n{\"leakage\": 1.25e-12}\n");
    }

    SECTION("unchanged digests keep every entry")
    {
        store.commit(before, DigestSet::take(workspace.deck(), models));
        CHECK(store.written() == 0);
        CHECK(entries_in(directory) == 2);
        CHECK(temporaries_in(directory) == 0);
        CHECK(stored_value(store, first) == std::optional<std::string>("{\"leakage\": 1.25e-12}\n"));
    }

    SECTION("a second put replaces an entry whole")
    {
        store.put(first, "{}\n", before);
        CHECK(stored_value(store, first) == std::optional<std::string>("{}\n"));
        CHECK(entries_in(directory) == 2);
        CHECK(temporaries_in(directory) == 0);
    }

    SECTION("an empty value is a hit")
    {
        store.put(first, "", before);
        CHECK(stored_value(store, first) == std::optional<std::string>(""));
    }

    SECTION("a store whose folder became a file cannot put")
    {
        std::filesystem::remove_all(directory);
        write_text(directory, "not a folder\n");
        CHECK_THROWS_AS(store.put(first, "value", before), std::runtime_error);
        CHECK(store.written() == 2);
    }
}

TEST_CASE("a model file changed before a put makes it throw and store nothing", "[cache]")
{
    const Workspace workspace("put_changed");
    const auto models = workspace.models();
    const auto directory = workspace.root() / "store";
    const auto mobility = models / "nested" / "mobility.spice";
    Store store(directory);
    const DigestSet digests = DigestSet::take(workspace.deck(), models);
    const std::string first = sha256_hex("first point");
    const std::string second = sha256_hex("second point");

    // An earlier run's entry, which no failure of this store may remove
    const std::string earlier = sha256_hex("earlier point");
    {
        Store previous(directory);
        previous.put(earlier, "kept", digests);
        previous.commit(digests, digests);
    }

    CHECK(digests.changed_since_taken().empty());
    store.put(first, "before the change", digests);
    REQUIRE(entries_in(directory) == 2);

    SECTION("rewritten in place with another size")
    {
        write_text(mobility, replace_once(read_text(mobility), "kp_p=45u", "kp_p=45.5u"));
    }

    SECTION("rewritten in place with the same size and a later modification time")
    {
        const auto modified = std::filesystem::last_write_time(mobility);
        write_text(mobility, replace_once(read_text(mobility), "kp_p=45u", "kp_p=47u"));
        std::filesystem::last_write_time(mobility, modified + std::chrono::nanoseconds(1));
    }

    SECTION("replaced by another file of the same size and time")
    {
        const auto modified = std::filesystem::last_write_time(mobility);
        const auto replacement = models / "nested" / "mobility.new";
        write_text(replacement, replace_once(read_text(mobility), "kp_p=45u", "kp_p=47u"));
        std::filesystem::last_write_time(replacement, modified);
        std::filesystem::rename(replacement, mobility);
    }

    SECTION("removed")
    {
        std::filesystem::remove(mobility);
    }

    const std::vector<std::string> expected = {mobility.string()};
    CHECK(digests.changed_since_taken() == expected);
    CHECK_THROWS_WITH(store.put(second, "after the change", digests),
                      ContainsSubstring("nothing stored") && ContainsSubstring("nested/mobility.spice"));
    std::cout << "cache: put refused after a change to " << mobility.filename().string()
              << ", entries left: " << entries_in(directory) << std::endl;

    // Neither this store's entries nor a temporary is left, and the earlier entry stays
    CHECK_FALSE(stored_value(store, second));
    CHECK_FALSE(stored_value(store, first));
    CHECK(stored_value(store, earlier) == std::optional<std::string>("kept"));
    CHECK(entries_in(directory) == 1);
    CHECK(temporaries_in(directory) == 0);
    CHECK(store.written() == 0);
}

TEST_CASE("commit with changed digests removes the entries written and names the file", "[cache]")
{
    const Workspace workspace("commit_changed");
    const auto models = workspace.models();
    const auto directory = workspace.root() / "store";
    const DigestSet before = DigestSet::take(workspace.deck(), models);

    // An earlier run's entry, which this store's commit must leave
    const std::string earlier = sha256_hex("earlier point");
    {
        Store previous(directory);
        previous.put(earlier, "kept", before);
        previous.commit(before, before);
    }

    Store store(directory);
    const std::string first = sha256_hex("first point");
    const std::string second = sha256_hex("second point");
    store.put(first, "one", before);
    store.put(second, "two", before);
    REQUIRE(entries_in(directory) == 3);

    SECTION("an included file changed between the two digests")
    {
        const auto mobility = models / "nested" / "mobility.spice";
        write_text(mobility, replace_once(read_text(mobility), "kp_p=45u", "kp_p=47u"));
        const DigestSet after = DigestSet::take(workspace.deck(), models);

        CHECK_THROWS_WITH(store.commit(before, after),
                          ContainsSubstring("nothing stored") && ContainsSubstring("nested/mobility.spice"));
        std::cout << "cache: commit refused after a change to mobility.spice, entries left: "
                  << entries_in(directory) << std::endl;
    }

    SECTION("digests of another deck")
    {
        const DigestSet other = DigestSet::take(replace_once(workspace.deck(), " tt\n", " ff\n"), models);
        CHECK_THROWS_WITH(store.commit(before, other), ContainsSubstring("nested/mobility.spice") &&
                                                           ContainsSubstring("ff/params.spice"));
    }

    CHECK_FALSE(stored_value(store, first));
    CHECK_FALSE(stored_value(store, second));
    CHECK(stored_value(store, earlier) == std::optional<std::string>("kept"));
    CHECK(entries_in(directory) == 1);
    CHECK(temporaries_in(directory) == 0);
    CHECK(store.written() == 0);
}

TEST_CASE("store look-up", "[cache]")
{
    const Workspace workspace("get");
    const auto directory = workspace.root() / "store";
    Store store(directory);
    const DigestSet digests = DigestSet::take(workspace.deck(), workspace.models());
    const std::string key = sha256_hex("a point");

    SECTION("an unknown key gives nothing, a stored one its value")
    {
        CHECK_FALSE(stored_value(store, key));
        store.put(key, "value", digests);
        CHECK(stored_value(store, key) == std::optional<std::string>("value"));
        CHECK(stored_value(Store(directory), key) == std::optional<std::string>("value"));
    }

    SECTION("an entry that names another key is refused")
    {
        const std::string other = sha256_hex("another point");
        store.put(other, "value", digests);
        std::filesystem::copy_file(directory / other, directory / key);
        const Lookup lookup = store.find(key);
        CHECK(lookup.status == Lookup::Status::rejected);
        CHECK(lookup.reason == "its key line names " + other);
        CHECK(store.find(other).hit());
        CHECK_THROWS_WITH(stored_value(store, key), ContainsSubstring("is refused"));
    }

    SECTION("an entry without its key line is refused")
    {
        write_text(directory / key, "value");
        CHECK(store.find(key).status == Lookup::Status::rejected);
        CHECK(store.find(key).reason == "it has no key line");
        write_text(directory / key, "");
        CHECK(store.find(key).status == Lookup::Status::rejected);
    }

    SECTION("an entry with one digit of its value changed is refused, an untouched one is a hit")
    {
        const std::string untouched = sha256_hex("an untouched point");
        const std::string value = "{\"rise_delay_s\":9.519e-10,\"fall_delay_s\":8.25e-11}";
        store.put(key, value, digests);
        store.put(untouched, value, digests);
        write_text(directory / key, replace_once(read_text(directory / key), "e-10", "e-09"));

        const Lookup lookup = store.find(key);
        std::cout << "cache: an edited digit gives " << (lookup.hit() ? "a hit" : "a refusal: " + lookup.reason)
                  << std::endl;
        CHECK(lookup.status == Lookup::Status::rejected);
        CHECK(lookup.reason == "its value does not match the digest on its content line");
        CHECK(lookup.value.empty());
        CHECK(stored_value(store, untouched) == std::optional<std::string>(value));

        std::vector<std::string> rejected;
        CHECK_FALSE(read_entry(store, key, [](const std::string&) {}, rejected));
        REQUIRE(rejected.size() == 1);
        CHECK(rejected.front() == key + ": its value does not match the digest on its content line");
    }

    SECTION("an entry without its content line is refused")
    {
        write_text(directory / key, Store::key_line(key) + "value");
        CHECK(store.find(key).status == Lookup::Status::rejected);
        CHECK(store.find(key).reason == "it has no content line");

        // The key line alone, and a content line without its end
        write_text(directory / key, Store::key_line(key));
        CHECK(store.find(key).reason == "it has no content line");
        write_text(directory / key, Store::key_line(key) + "content sha256 " + sha256_hex(""));
        CHECK(store.find(key).reason == "it has no content line");
    }

    SECTION("a content line one character past its digest is refused")
    {
        const std::string line = Store::content_line("value");
        write_text(directory / key, Store::key_line(key) + line.substr(0, line.size() - 1) + "0\nvalue");
        CHECK(store.find(key).reason == "its value does not match the digest on its content line");
        write_text(directory / key, Store::key_line(key) + line.substr(0, line.size() - 2) + "\nvalue");
        CHECK(store.find(key).reason == "its value does not match the digest on its content line");
        write_text(directory / key, Store::key_line(key) + line + "value");
        CHECK(store.find(key).hit());
    }

    SECTION("read_entry counts a hit, a miss and a refused entry")
    {
        std::vector<std::string> rejected;
        std::string read;
        auto number = [&](const std::string& text) {
            if (text.empty() || text.find_first_not_of("0123456789") != std::string::npos)
                throw std::runtime_error("not a number");
            read = text;
        };
        CHECK_FALSE(read_entry(store, key, number, rejected));
        CHECK(rejected.empty());

        store.put(key, "125", digests);
        CHECK(read_entry(store, key, number, rejected));
        CHECK(read == "125");
        CHECK(rejected.empty());

        store.put(key, "12x", digests);
        CHECK_FALSE(read_entry(store, key, number, rejected));
        REQUIRE(rejected.size() == 1);
        CHECK(rejected.front() == key + ": its content does not parse (not a number)");
    }

    SECTION("an unreadable entry throws")
    {
        std::filesystem::create_directory(directory / key);
        CHECK_THROWS_AS(store.find(key), std::runtime_error);
    }

    SECTION("a key that is not a plain file name is refused")
    {
        CHECK_THROWS_AS(store.put("../escape", "value", digests), std::invalid_argument);
        CHECK_THROWS_AS(store.put("", "value", digests), std::invalid_argument);
        CHECK_THROWS_AS(store.find(".hidden"), std::invalid_argument);
        CHECK(entries_in(directory) == 0);
        CHECK(store.written() == 0);
    }
}

TEST_CASE("sky130 tt digests reach the model and cell files", "[cache]")
{
    const auto kit = default_pdk_root() / "sky130A";
    const auto library = kit / "libs.tech" / "combined" / "sky130.lib.spice";
    const auto cells = kit / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice";
    REQUIRE(std::filesystem::is_regular_file(library));
    REQUIRE(std::filesystem::is_regular_file(cells));

    const std::string deck = "sky130 fixture\n.lib \"" + library.string() + "\" tt\n.include '" + cells.string() +
                             "'\n.temp 25\n.end\n";

    // Time one take
    const auto start = std::chrono::steady_clock::now();
    const DigestSet set = DigestSet::take(deck, kit);
    const auto elapsed = std::chrono::duration<double, std::milli>(std::chrono::steady_clock::now() - start);
    std::cout << "sky130 tt: " << set.files().size() << " files digested in " << elapsed.count() << " ms\n";

    CHECK(set.files().front().path == library.string());
    CHECK(set.files().front().section == "tt");
    CHECK(holds(set, cells));
    CHECK(holds(set, library.parent_path() / "continuous" / "models_fet.spice"));
    CHECK(holds(set, library.parent_path() / "corners" / "tt.spice"));
    CHECK(holds(set, kit / "libs.ref" / "sky130_fd_pr" / "spice" / "sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"));
    CHECK_FALSE(holds(set, library.parent_path() / "continuous" / "parameters_fet_ff.spice"));
    CHECK_FALSE(holds(set, library.parent_path() / "corners" / "ff.spice"));

    CHECK(DigestSet::take(deck, kit) == set);
    CHECK(cache_key(deck, kit, set, version, options, measurement).size() == 64);
}
