#pragma once

namespace strobe {

// Strict argument conversions for the command line
double number(const char* text);
int whole(const char* text);

// BENCH COMMANDS
// Each takes the whole command line, words[1] being its own name, and returns the exit status.
int gate_stimulus_command(int count, char** words);
int gate_command(int count, char** words);
int sweep_stimulus_command(int count, char** words);
int tspc_command(int count, char** words);
int ring_grid_command(int count, char** words);
int ring_bands_command(int count, char** words);
int ring_channels_command(int count, char** words);
int band_search_command(int count, char** words);
int ring_lock_command(int count, char** words);
int restorer_command(int count, char** words);
int transistors_command(int count, char** words);
int wire_margins_command(int count, char** words);
int judge_command(int count, char** words);
int worked_command(int count, char** words);
int isf_command(int count, char** words);
int isf_compare_command(int count, char** words);
int cycle_points_command(int count, char** words);
int noise_fit_command(int count, char** words);
int phase_noise_command(int count, char** words);
int lock_corner_command(int count, char** words);
int peak_command(int count, char** words);
int charge_gain_command(int count, char** words);

} // namespace strobe
