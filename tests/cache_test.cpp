#include <gtest/gtest.h>
#include <unistd.h>

#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <iostream>

#include "kit/kit.h"
#include "spice/cache.h"
#include "spice/init.h"
#include "spice/session.h"

using namespace fawave;
namespace fs = std::filesystem;

namespace {

// a folder of this process, so that test runs of other checkouts at the same time share nothing
fs::path scratch(const std::string& name) {
  return fs::temp_directory_path() / (name + "_" + std::to_string(::getpid()));
}

// the kit's start-up lines and one thread, as every run folder holds them
const std::string& init() {
  static const std::string text = spice::init_text(kit::default_kit_root());
  return text;
}

// a run folder with the clean deck and its own cache
struct Folder {
  fs::path root;
  std::string deck, netlist, cache;
  explicit Folder(const std::string& name) : root(scratch(name)) {
    fs::remove_all(root);
    fs::create_directories(root / "cache");
    deck = (root / "deck.sp").string();
    netlist = (root / "cell.spice").string();
    cache = (root / "cache").string();
    spice::write_file(deck, spice::read_file("tests/cases/session/good.sp"));
    spice::write_init(root.string(), init());
    spice::write_file(netlist, "* stands in for a netlist\n");
  }
  ~Folder() {
    std::error_code ignored;
    fs::remove_all(root, ignored);
  }
};

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// the message of a read that must fail
std::string entry_error(const spice::Cache& cache, const std::string& key, const std::vector<std::string>& expected) {
  spice::SessionResult result;
  try {
    spice::read_cached(cache, key, expected, result);
  } catch (const spice::SessionError& error) {
    return error.what();
  }
  ADD_FAILURE() << "the entry was read";
  return "";
}

// makes every ngspice run fail, so a result can only come from the cache
struct NoSimulator {
  NoSimulator() { setenv("FAWAVE_NGSPICE", "/nonexistent/ngspice", 1); }
  ~NoSimulator() { unsetenv("FAWAVE_NGSPICE"); }
};

}  // namespace

TEST(Cache, SecondRunComesFromTheCache) {
  Folder folder("fawave_cache_hit");
  std::string key = spice::cache_key(spice::read_file(folder.deck), folder.netlist, init());
  bool hit = true;
  auto first = spice::run_cached({folder.cache, true}, folder.deck, key, {"t50"}, &hit);
  EXPECT_FALSE(hit);
  EXPECT_TRUE(fs::exists(fs::path(folder.cache) / (key + ".log")));

  NoSimulator none;
  auto second = spice::run_cached({folder.cache, true}, folder.deck, key, {"t50"}, &hit);
  EXPECT_TRUE(hit);
  EXPECT_DOUBLE_EQ(second.values.at("t50"), first.values.at("t50"));
  EXPECT_THROW(spice::run_cached({folder.cache, true}, folder.deck, key, {"t50", "t80"}), spice::SessionError);
}

TEST(Cache, FreshRunDoesNotReadTheCache) {
  Folder folder("fawave_cache_fresh");
  std::string key = spice::cache_key(spice::read_file(folder.deck), folder.netlist, init());
  spice::run_cached({folder.cache, true}, folder.deck, key, {"t50"});
  NoSimulator none;
  EXPECT_THROW(spice::run_cached({folder.cache, false}, folder.deck, key, {"t50"}), spice::SessionError);
}

TEST(Cache, FailedSessionIsNotKept) {
  Folder folder("fawave_cache_failed");
  spice::write_file(folder.deck, spice::read_file("tests/cases/session/second_tran.sp"));
  std::string key = spice::cache_key(spice::read_file(folder.deck), folder.netlist, init());
  EXPECT_THROW(spice::run_cached({folder.cache, true}, folder.deck, key, {"t50_1", "t50_2"}), spice::SessionError);
  EXPECT_FALSE(fs::exists(fs::path(folder.cache) / (key + ".log")));
}

TEST(Cache, GarbledEntryFailsNamingIt) {
  Folder folder("fawave_cache_garbled");
  std::string key = spice::cache_key(spice::read_file(folder.deck), folder.netlist, init());
  std::string entry = (fs::path(folder.cache) / (key + ".log")).string();
  std::string log = (folder.root / "garbled.log").string();
  spice::write_file(log, "t50 = \n");
  spice::store({folder.cache, true}, key, {"", log, {}});
  std::string message = entry_error({folder.cache, true}, key, {"t50"});
  EXPECT_TRUE(contains(message, entry + ":2: empty value")) << message;
  EXPECT_TRUE(contains(message, "run again with --fresh")) << message;
}

TEST(Cache, KeyFollowsNetlistTextNotItsPath) {
  Folder a("fawave_cache_key_a"), b("fawave_cache_key_b");
  std::string deck_a = "* t\n.include \"" + a.netlist + "\"\n", deck_b = "* t\n.include \"" + b.netlist + "\"\n";
  EXPECT_EQ(spice::cache_key(deck_a, a.netlist, init()), spice::cache_key(deck_b, b.netlist, init()));
  spice::write_file(b.netlist, "* another netlist\n");
  EXPECT_NE(spice::cache_key(deck_a, a.netlist, init()), spice::cache_key(deck_b, b.netlist, init()));
  EXPECT_NE(spice::cache_key(deck_a + "tran 1p 2n\n", a.netlist, init()), spice::cache_key(deck_a, a.netlist, init()));
  EXPECT_THROW(spice::cache_key(deck_a, (a.root / "missing.spice").string(), init()), spice::SessionError);
}

// a session run without the kit's start-up lines must not read an entry written with them (design review MODE)
TEST(Cache, InitTextIsPartOfTheKey) {
  Folder folder("fawave_cache_init");
  const std::string deck = spice::read_file(folder.deck), without_mode = "set num_threads=1\n";
  EXPECT_NE(spice::cache_key(deck, folder.netlist, init()), spice::cache_key(deck, folder.netlist, without_mode));
  EXPECT_EQ(spice::cache_key(deck, folder.netlist, without_mode), spice::cache_key(deck, folder.netlist, without_mode));
  EXPECT_EQ(spice::key_parts(deck, folder.netlist, without_mode).init, without_mode);
}

namespace {

const std::string cases = "tests/cases/cache/";

// a copy of the model tree of tests/cases/cache/models, free to change
struct ModelTree {
  fs::path root;
  std::string library, netlist;
  explicit ModelTree(const std::string& name) : root(scratch(name)) {
    fs::remove_all(root);
    fs::create_directories(root);
    fs::copy(cases + "models", root / "models", fs::copy_options::recursive);
    library = (root / "models" / "kit.lib.spice").string();
    netlist = (root / "cell.spice").string();
    spice::write_file(netlist, "* stands in for a netlist\n");
  }
  ~ModelTree() {
    std::error_code ignored;
    fs::remove_all(root, ignored);
  }
  std::string deck(const std::string& section) const {
    return "* cache key deck\n.lib \"" + library + "\" " + section + "\n.include \"" + netlist + "\"\n.end\n";
  }
  std::string file(const std::string& name) const { return (root / "models" / name).string(); }
  std::string models(const std::string& section) const {
    return spice::fingerprint(spice::model_files(deck(section), netlist));
  }
  // the key with a fixed version line, so that only the models can change it
  std::string key(const std::string& section) const {
    return spice::cache_key({deck(section), spice::read_file(netlist), models(section), init(),
                             "** ngspice-45 : Circuit level simulation program"});
  }
};

std::vector<std::string> paths(const std::vector<spice::ModelFile>& files) {
  std::vector<std::string> out;
  for (const auto& file : files) out.push_back(file.path);
  return out;
}

std::string walk_error(const std::string& deck, const std::string& netlist) {
  try {
    spice::model_files(deck, netlist);
  } catch (const spice::SessionError& error) {
    return error.what();
  }
  ADD_FAILURE() << "the walk passed";
  return "";
}

}  // namespace

// MODEL FINGERPRINT
TEST(CacheModels, WalkFollowsTheNamedSectionOnly) {
  ModelTree tree("fawave_cache_models_walk");
  auto tt = spice::model_files(tree.deck("tt"), tree.netlist);
  EXPECT_EQ(paths(tt), (std::vector<std::string>{tree.library, tree.file("shared/mobility.spice"),
                                                  tree.file("shared/models.spice"), tree.file("tt/parameters.spice")}));
  for (const auto& file : tt) {
    EXPECT_EQ(file.size, fs::file_size(file.path)) << file.path;
    EXPECT_EQ(file.sha256.size(), 64u) << file.path;
  }
  EXPECT_EQ(paths(spice::model_files(tree.deck("SS"), tree.netlist)),
            (std::vector<std::string>{tree.library, tree.file("shared/models.spice"), tree.file("ss/parameters.spice")}));
}

TEST(CacheModels, ChangedIncludedFileChangesTheKey) {
  ModelTree tree("fawave_cache_models_changed");
  std::string models = tree.models("tt"), key = tree.key("tt");
  std::string parameters = tree.file("tt/parameters.spice"), text = spice::read_file(parameters);

  // same size, other contents
  std::string edited = text;
  edited.replace(edited.find("vth_shift=0"), 11, "vth_shift=1");
  ASSERT_EQ(edited.size(), text.size());
  spice::write_file(parameters, edited);
  EXPECT_NE(tree.models("tt"), models);
  EXPECT_NE(tree.key("tt"), key);

  // other size
  spice::write_file(parameters, text + "* one more line\n");
  EXPECT_NE(tree.models("tt"), models);
  EXPECT_NE(tree.key("tt"), key);

  // the same contents written again
  spice::write_file(parameters, text);
  EXPECT_EQ(tree.models("tt"), models);
  EXPECT_EQ(tree.key("tt"), key);
}

TEST(CacheModels, FileReachedThroughTwoIncludesChangesTheKey) {
  ModelTree tree("fawave_cache_models_nested");
  std::string key = tree.key("tt");
  std::string mobility = tree.file("shared/mobility.spice");
  spice::write_file(mobility, spice::read_file(mobility) + ".param mobility_scale=1\n");
  EXPECT_NE(tree.key("tt"), key);
}

TEST(CacheModels, FileOfAnotherSectionLeavesTheKey) {
  ModelTree tree("fawave_cache_models_other");
  std::string key = tree.key("tt");
  std::string slow = tree.file("ss/parameters.spice");
  spice::write_file(slow, spice::read_file(slow) + ".param vth_extra=0\n");
  EXPECT_EQ(tree.key("tt"), key);
}

TEST(CacheModels, MissingIncludedFileFailsNamingIt) {
  ModelTree tree("fawave_cache_models_missing");
  fs::remove(tree.file("tt/parameters.spice"));
  std::string message = walk_error(tree.deck("tt"), tree.netlist);
  EXPECT_TRUE(contains(message, "model file " + tree.file("tt/parameters.spice") + " cannot be read")) << message;
  EXPECT_TRUE(contains(message, tree.library + ":5")) << message;
}

TEST(CacheModels, MissingLibraryFileFailsNamingIt) {
  ModelTree tree("fawave_cache_models_no_library");
  fs::remove(tree.library);
  std::string message = walk_error(tree.deck("tt"), tree.netlist);
  EXPECT_TRUE(contains(message, "model file " + tree.library + " cannot be read (loaded at deck:2)")) << message;
}

TEST(CacheModels, MissingSectionFails) {
  ModelTree tree("fawave_cache_models_no_section");
  std::string message = walk_error(tree.deck("ff"), tree.netlist);
  EXPECT_TRUE(contains(message, tree.library + ": no .lib section ff")) << message;
}

TEST(CacheModels, GarbledLoadLineFails) {
  ModelTree tree("fawave_cache_models_garbled");
  std::string deck = "* cache key deck\n.lib \"" + fs::absolute(cases + "garbled.lib.spice").string() + "\" tt\n";
  std::string message = walk_error(deck, tree.netlist);
  EXPECT_TRUE(contains(message, "garbled.lib.spice:3: .include line does not parse: .include")) << message;
  message = walk_error("* cache key deck\n.lib models/kit.lib.spice tt\n", tree.netlist);
  EXPECT_TRUE(contains(message, "deck:2: model path models/kit.lib.spice is relative")) << message;
  message = walk_error("* cache key deck\n.lib \"" + tree.library + "\"\n", tree.netlist);
  EXPECT_TRUE(contains(message, "deck: .lib definition without .endl")) << message;
}

TEST(CacheModels, FingerprintIsTakenOncePerProcess) {
  ModelTree tree("fawave_cache_models_once");
  auto first = spice::key_parts(tree.deck("tt"), tree.netlist, init());
  EXPECT_EQ(first.models, tree.models("tt"));
  std::string parameters = tree.file("tt/parameters.spice");
  spice::write_file(parameters, spice::read_file(parameters) + "* one more line\n");
  EXPECT_EQ(spice::key_parts(tree.deck("tt"), tree.netlist, init()).models, first.models);
  EXPECT_NE(spice::key_parts(tree.deck("ss"), tree.netlist, init()).models, first.models);
}

// The walk on the installed kit reaches the device models outside libs.tech/combined.
TEST(CacheModels, InstalledKitSections) {
  fs::path library = fs::path(kit::default_kit_root()) / "libs.tech" / "combined" / "sky130.lib.spice";
  auto deck = [&](const std::string& section) { return "* kit deck\n.lib \"" + library.string() + "\" " + section + "\n"; };
  auto started = std::chrono::steady_clock::now();
  auto tt = paths(spice::model_files(deck("tt"), ""));
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  auto has = [](const std::vector<std::string>& files, const std::string& end) {
    for (const auto& file : files)
      if (file.size() >= end.size() && file.compare(file.size() - end.size(), end.size(), end) == 0) return true;
    return false;
  };
  EXPECT_TRUE(has(tt, "combined/continuous/models_fet.spice"));
  EXPECT_TRUE(has(tt, "combined/continuous/parameters_fet_tt.spice"));
  EXPECT_TRUE(has(tt, "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"));
  EXPECT_FALSE(has(tt, "combined/continuous/parameters_fet_sf.spice"));
  auto sf = paths(spice::model_files(deck("sf"), ""));
  EXPECT_TRUE(has(sf, "combined/continuous/parameters_fet_sf.spice"));
  EXPECT_FALSE(has(sf, "combined/continuous/parameters_fet_tt.spice"));
  std::cout << "tt section: " << tt.size() << " model files walked and hashed in " << seconds << " s\n";
}

// NGSPICE VERSION
TEST(CacheVersion, ChangedVersionLineChangesTheKey) {
  spice::KeyParts parts{"* deck\n", "* netlist\n", "models 1 0\n", "set num_threads=1\n",
                        "** ngspice-45 : Circuit level simulation program"};
  std::string key = spice::cache_key(parts);
  EXPECT_EQ(spice::cache_key(parts), key);
  parts.version = "** ngspice-44 : Circuit level simulation program";
  EXPECT_NE(spice::cache_key(parts), key);
  parts.version = "** ngspice-45 : Circuit level simulation program";
  parts.models = "models 1 1\n";
  EXPECT_NE(spice::cache_key(parts), key);
}

TEST(CacheVersion, CollectorReadsTheVersionLine) {
  std::string fake = fs::absolute(cases + "fake_ngspice.sh").string();
  EXPECT_EQ(spice::ngspice_version(fake), "** ngspice-99 : Circuit level simulation program");
  EXPECT_TRUE(contains(spice::ngspice_version("ngspice"), "ngspice-"));

  // through $FAWAVE_NGSPICE, as char runs it
  Folder folder("fawave_cache_version");
  setenv("FAWAVE_NGSPICE", fake.c_str(), 1);
  auto parts = spice::key_parts(spice::read_file(folder.deck), folder.netlist, init());
  unsetenv("FAWAVE_NGSPICE");
  EXPECT_EQ(parts.version, "** ngspice-99 : Circuit level simulation program");
  EXPECT_NE(spice::cache_key(spice::read_file(folder.deck), folder.netlist, init()), spice::cache_key(parts));
}

TEST(CacheVersion, NoVersionLineFails) {
  for (const std::string& program : {fs::absolute(cases + "no_version.sh").string(), std::string("/nonexistent/ngspice")}) {
    try {
      spice::ngspice_version(program);
      ADD_FAILURE() << program << " gave a version";
    } catch (const spice::SessionError& error) {
      EXPECT_TRUE(contains(error.what(), program + " -v printed no ngspice version line")) << error.what();
    }
  }
}

// ENTRIES
namespace {

// sweep_log.txt kept under a key in a cache of its own
struct Entry {
  fs::path root;
  spice::Cache cache;
  std::string key = std::string(64, 'a'), path;
  explicit Entry(const std::string& name) : root(scratch(name)) {
    fs::remove_all(root);
    cache = {(root / "cache").string(), true};
    path = (root / "cache" / (key + ".log")).string();
    spice::store(cache, key, {"", cases + "sweep_log.txt", {}});
  }
  ~Entry() {
    std::error_code ignored;
    fs::remove_all(root, ignored);
  }
  void expect_fails(const std::string& words) const {
    std::string message = entry_error(cache, key, {"a1_tin_8"});
    EXPECT_TRUE(contains(message, path + ": " + words)) << message;
    EXPECT_TRUE(contains(message, "run again with --fresh")) << message;
  }
};

}  // namespace

TEST(CacheEntry, StoredEntryReadsBack) {
  Entry entry("fawave_cache_entry_good");
  std::string text = spice::read_file(entry.path);
  EXPECT_EQ(text.substr(0, 7), "sha256 ");
  EXPECT_EQ(text.substr(text.find('\n') + 1), spice::read_file(cases + "sweep_log.txt"));
  spice::SessionResult result;
  ASSERT_TRUE(spice::read_cached(entry.cache, entry.key, {"a1_tin_8", "a1_y6_8"}, result));
  EXPECT_EQ(result.log, entry.path);
  EXPECT_DOUBLE_EQ(result.values.at("a1_tin_8"), 1.254310e-10);
}

TEST(CacheEntry, EditedValueFails) {
  Entry entry("fawave_cache_entry_edited");
  std::string text = spice::read_file(entry.path);
  text.replace(text.find("1.254310e-10"), 12, "1.354310e-10");
  spice::write_file(entry.path, text);
  entry.expect_fails("cache entry does not match its hash (edited or truncated)");
}

TEST(CacheEntry, TruncatedEntryFails) {
  Entry entry("fawave_cache_entry_truncated");
  std::string text = spice::read_file(entry.path);
  spice::write_file(entry.path, text.substr(0, text.find("a1_y6_8")));
  entry.expect_fails("cache entry does not match its hash (edited or truncated)");

  // cut inside the hash line
  spice::write_file(entry.path, text.substr(0, 40));
  entry.expect_fails("cache entry has no hash line");
}

TEST(CacheEntry, EntryWithoutHashFails) {
  Entry entry("fawave_cache_entry_unhashed");
  spice::write_file(entry.path, spice::read_file(cases + "sweep_log.txt"));
  entry.expect_fails("cache entry has no hash line");
}

TEST(CacheEntry, EntryUnderAnotherKeyFails) {
  Entry entry("fawave_cache_entry_moved");
  std::string other = std::string(64, 'b');
  fs::copy_file(entry.path, fs::path(entry.cache.folder) / (other + ".log"));
  std::string message = entry_error(entry.cache, other, {"a1_tin_8"});
  EXPECT_TRUE(contains(message, other + ".log: cache entry does not match its hash")) << message;
}

TEST(CacheEntry, MissingValueNamesEntryAndFresh) {
  Entry entry("fawave_cache_entry_no_value");
  std::string message = entry_error(entry.cache, entry.key, {"a1_tin_8", "a1_tin_9"});
  EXPECT_TRUE(contains(message, entry.path + ": cached log has no value for a1_tin_9; run again with --fresh")) << message;
}
