# model: a second Loop destroyed before the first hung at exit

**Seen.** The C++ API's test (model/api_test.cpp) builds several `Loop`s, each with its own
Verilated context. When a newer one was destroyed before an older one, the program hung in the
older one's destructor.

**Cause.** Verilator 5 erases a model's scopes through the thread's current context, which is the
most recently constructed one, not the model's own. Once that newest context was gone, the older
model's `final()` used a freed context and deadlocked on its mutex.

**Fix.** `Loop::~Loop` makes its own context the thread's current one before `final()`
(model/loop.cpp). The API test destroys models in both orders and finishes (`make model-test`,
134 checks).
