#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>

#include "spice/cache.h"
#include "spice/session.h"

using namespace fawave;
namespace fs = std::filesystem;

namespace {

// a run folder with the clean deck and its own cache
struct Folder {
  fs::path root;
  std::string deck, netlist, cache;
  explicit Folder(const std::string& name) : root(fs::temp_directory_path() / name) {
    fs::remove_all(root);
    fs::create_directories(root / "cache");
    deck = (root / "deck.sp").string();
    netlist = (root / "cell.spice").string();
    cache = (root / "cache").string();
    spice::write_file(deck, spice::read_file("tests/cases/session/good.sp"));
    spice::write_file((root / ".spiceinit").string(), "set num_threads=1\n");
    spice::write_file(netlist, "* stands in for a netlist\n");
  }
};

// makes every ngspice run fail, so a result can only come from the cache
struct NoSimulator {
  NoSimulator() { setenv("FAWAVE_NGSPICE", "/nonexistent/ngspice", 1); }
  ~NoSimulator() { unsetenv("FAWAVE_NGSPICE"); }
};

}  // namespace

TEST(Cache, SecondRunComesFromTheCache) {
  Folder folder("fawave_cache_hit");
  std::string key = spice::cache_key(spice::read_file(folder.deck), folder.netlist);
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
  std::string key = spice::cache_key(spice::read_file(folder.deck), folder.netlist);
  spice::run_cached({folder.cache, true}, folder.deck, key, {"t50"});
  NoSimulator none;
  EXPECT_THROW(spice::run_cached({folder.cache, false}, folder.deck, key, {"t50"}), spice::SessionError);
}

TEST(Cache, FailedSessionIsNotKept) {
  Folder folder("fawave_cache_failed");
  spice::write_file(folder.deck, spice::read_file("tests/cases/session/second_tran.sp"));
  std::string key = spice::cache_key(spice::read_file(folder.deck), folder.netlist);
  EXPECT_THROW(spice::run_cached({folder.cache, true}, folder.deck, key, {"t50_1", "t50_2"}), spice::SessionError);
  EXPECT_FALSE(fs::exists(fs::path(folder.cache) / (key + ".log")));
}

TEST(Cache, GarbledEntryFailsNamingIt) {
  Folder folder("fawave_cache_garbled");
  std::string key = spice::cache_key(spice::read_file(folder.deck), folder.netlist);
  std::string entry = (fs::path(folder.cache) / (key + ".log")).string();
  spice::write_file(entry, "t50 = \n");
  try {
    spice::run_cached({folder.cache, true}, folder.deck, key, {"t50"});
    FAIL() << "a garbled entry was read";
  } catch (const spice::SessionError& error) {
    EXPECT_NE(std::string(error.what()).find(entry), std::string::npos) << error.what();
  }
}

TEST(Cache, KeyFollowsNetlistTextNotItsPath) {
  Folder a("fawave_cache_key_a"), b("fawave_cache_key_b");
  std::string deck_a = "* t\n.include \"" + a.netlist + "\"\n", deck_b = "* t\n.include \"" + b.netlist + "\"\n";
  EXPECT_EQ(spice::cache_key(deck_a, a.netlist), spice::cache_key(deck_b, b.netlist));
  spice::write_file(b.netlist, "* another netlist\n");
  EXPECT_NE(spice::cache_key(deck_a, a.netlist), spice::cache_key(deck_b, b.netlist));
  EXPECT_NE(spice::cache_key(deck_a + "tran 1p 2n\n", a.netlist), spice::cache_key(deck_a, a.netlist));
  EXPECT_THROW(spice::cache_key(deck_a, (a.root / "missing.spice").string()), spice::SessionError);
}
