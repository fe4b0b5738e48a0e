// The Boost.Polygon check: a legal case passes, each illegal case reports its exact rule.
#include <cstdio>
#include <string>
#include <vector>

#include "urchin/check.h"

using namespace urchin;

static int failures = 0;

static void expect(bool ok, const std::string& what) {
  std::printf("%s: %s\n", ok ? "ok  " : "FAIL", what.c_str());
  if (!ok) ++failures;
}

static SliceRules rules() {
  SliceRules r{};
  r.grid = 5;
  r.m1_width = 160; r.m1_space = 180; r.m1_area_nm2 = 90000;
  r.m1_wide_space = 220; r.m1_wide_width = 300; r.m1_wide_run = 1000; r.m2_width = 200; r.m2_space = 210; r.m2_area_nm2 = 144000;
  r.via1_size = 190; r.via1_space = 220; r.via1_encl = 10; r.via1_endcap = 50;
  r.m2_via_encl = 5; r.m2_via_endcap = 50;
  // the upper stack of a composed cell's power straps
  r.m2_wide_space = 240; r.m2_wide_width = 390; r.m2_wide_run = 1000; r.m3_width = 200; r.m3_space = 210;
  r.m3_area_nm2 = r.m4_area_nm2 = r.m5_area_nm2 = 144000;
  r.tv1_size = 420; r.tv1_space = 420; r.tv1_m5_encl = 100; r.tv1_tm1_encl = 420; r.tm1_width = 1640; r.tm1_space = 1640;
  return r;
}

static bool has(const std::vector<Violation>& v, const std::string& rule) {
  for (const auto& x : v)
    if (x.rule == rule) return true;
  return false;
}

int main() {
  SliceRules r = rules();
  // Two Metal2 wires exactly Mn.b apart: legal.
  std::vector<Shape> legal = {{"Metal2", "drawing", {0, 0, 200, 1000}, "A"},
                              {"Metal2", "drawing", {410, 0, 610, 1000}, "B"}};
  expect(check_geometry(legal, {}, r).empty(), "Metal2 at Mn.b passes");
  // 5 nm closer: Mn.b.
  std::vector<Shape> close = legal;
  close[1].r = close[1].r.moved(-5, 0);
  expect(has(check_geometry(close, {}, r), "Mn.b"), "Metal2 5 nm inside Mn.b is caught as Mn.b");
  // Same net touching: no spacing error.
  std::vector<Shape> same = {{"Metal2", "drawing", {0, 0, 200, 1000}, "A"}, {"Metal2", "drawing", {100, 0, 300, 1000}, "A"}};
  expect(check_geometry(same, {}, r).empty(), "one net overlapping itself passes");
  // One net in two pieces closer than Mn.b: the deck sees a space error, so must we.
  std::vector<Shape> split = {{"Metal2", "drawing", {0, 0, 290, 1000}, "A"}, {"Metal2", "drawing", {480, 0, 770, 1000}, "A"}};
  expect(has(check_geometry(split, {}, r), "Mn.b"), "one net in two pieces 0.19 apart is caught as Mn.b");
  // Metal2 too narrow.
  std::vector<Shape> narrow = {{"Metal2", "drawing", {0, 0, 150, 1000}, "A"}};
  expect(has(check_geometry(narrow, {}, r), "Mn.a"), "narrow Metal2 is caught as Mn.a");
  // A Metal2 scrap below the area rule.
  std::vector<Shape> tiny = {{"Metal2", "drawing", {0, 0, 200, 300}, "A"}};
  expect(has(check_geometry(tiny, {}, r), "M2.d"), "small Metal2 is caught as M2.d");
  // A Metal1 stub of one via's size: M1.d.
  std::vector<Shape> stub = {{"Metal1", "drawing", {0, 0, 290, 240}, "A"}};
  expect(has(check_geometry(stub, {}, r), "M1.d"), "a Metal1 scrap is caught as M1.d");
  // A wide Metal1 plate 0.2 um beside a wire over 2 um: M1.e (0.22), though M1.b (0.18) holds.
  std::vector<Shape> wide = {{"Metal1", "drawing", {0, 0, 3000, 1000}, "A"}, {"Metal1", "drawing", {0, 1200, 3000, 1440}, "B"}};
  expect(has(check_geometry(wide, {}, r), "M1.e"), "a wire 0.2 um beside a wide plate is caught as M1.e");
  wide[1].r = wide[1].r.moved(0, 20);
  expect(check_geometry(wide, {}, r).empty(), "the same wire at 0.22 um passes");
  // Via1 with Metal1 endcap on one side only: V1.c1.
  std::vector<Shape> via = {{"Via1", "drawing", {0, 0, 190, 190}, "A"},
                            {"Metal1", "drawing", {-50, -10, 400, 200}, "A"},
                            {"Metal2", "drawing", {-50, -5, 240, 800}, "A"}};
  expect(check_geometry(via, {}, r).empty(), "via with endcaps passes");
  via[1].r = {-20, -10, 240, 200};
  expect(has(check_geometry(via, {}, r), "V1.c1"), "via missing a Metal1 endcap is caught as V1.c1");
  // A device's own shapes are not checked against each other, but against ours they are.
  std::vector<Shape> dev = {{"Metal1", "drawing", {0, 0, 500, 240}, "C"}, {"Metal1", "drawing", {0, 300, 500, 540}, "B"}};
  expect(check_geometry({}, dev, r).empty(), "device-internal spacing is the kit's business");
  std::vector<Shape> ours = {{"Metal1", "drawing", {0, 400, 500, 640}, "X"}};
  expect(has(check_geometry(ours, dev, r), "M1.b"), "own Metal1 too near a device terminal is caught as M1.b");
  // A power stack's wide Metal4 (1.5 um tall) beside a jog running 1.2 um along it: Mn.e
  // (0.24) applies, Mn.b (0.21) is not enough.
  std::vector<Shape> m4 = {{"Metal4", "drawing", {0, 0, 3000, 1500}, "VEE"}, {"Metal4", "drawing", {3220, 300, 3420, 1500}, "X"}};
  expect(has(check_geometry(m4, {}, r), "M4.e"), "a jog 0.22 um beside a stack's wide Metal4 is caught as M4.e");
  m4[1].r = m4[1].r.moved(20, 0);
  expect(check_geometry(m4, {}, r).empty(), "the same jog at 0.24 um passes");
  // TopVia1 under a strap: TV1.d (0.42) of TopMetal1 round it, TV1.c of Metal5.
  std::vector<Shape> tv = {{"TopVia1", "drawing", {0, 0, 420, 420}, "GND"},
                           {"Metal5", "drawing", {-100, -100, 520, 520}, "GND"},
                           {"TopMetal1", "drawing", {-420, -420, 5000, 2000}, "GND"}};
  expect(check_geometry(tv, {}, r).empty(), "a TopVia1 with TV1.c and TV1.d passes");
  tv[2].r.y0 = -400;
  expect(has(check_geometry(tv, {}, r), "TV1.d"), "a TopVia1 0.4 um inside its strap is caught as TV1.d");
  std::printf("%d failed\n", failures);
  return failures ? 1 : 0;
}
