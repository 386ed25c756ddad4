// ============================================================================
// interrupt.h   child processes and unfinished files ended on signal
// ============================================================================
#pragma once

#include <string>

#include <sys/types.h>

namespace bm::spice {

// Forks a child in its own process group with a clear signal mask, and
// records it so that an interrupt can end it. Returns 0 in the child and the
// process id in the parent. Throws once an interrupt has begun.
pid_t fork_child(const char* program);

// Waits for a child, reaps it and takes it off the record in one step, and
// returns its wait status, or -1 (no normal exit) for a child already reaped
int wait_child(pid_t pid);

// Writes text to a recorded temporary file beside path and renames it into
// place, so that an interrupt leaves either the whole file or none
void write_file_whole(const std::string& path, const std::string& text);

// Makes an output folder and writes a file into it, or throws naming --out
void check_out_folder(const std::string& folder);

// Temporary files written by other means (an entry of the cache) are
// recorded before they are opened, and renamed into place here
std::string begin_temporary(const std::string& path);
void        commit_temporary(const std::string& temporary, const std::string& path);
void        drop_temporary(const std::string& temporary);

// Blocks SIGINT, SIGTERM and SIGHUP in the calling thread and every thread
// started after it, and starts the thread that waits for them. On a signal
// it kills every recorded child's process group, removes every recorded
// temporary file, and exits with 128 plus the signal's number. Called once
// by the command line before any other thread starts.
void end_children_on_signals();

// Children and temporary files recorded now, for the tests
int recorded_children();
int recorded_temporaries();

}  // namespace bm::spice
