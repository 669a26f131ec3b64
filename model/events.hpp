#pragma once

#include <cstdint>
#include <queue>
#include <vector>

namespace strobe::model {

// Earliest time first, and events at the same time in the order they were pushed
template <typename Payload>
class EventQueue {
public:
    struct Event {
        double time;
        std::uint64_t order;
        Payload payload;
    };

    void push(double time, const Payload& payload) { heap_.push(Event{time, next_++, payload}); }
    bool empty() const { return heap_.empty(); }
    const Event& top() const { return heap_.top(); }
    Event pop() {
        Event event = heap_.top();
        heap_.pop();
        return event;
    }

private:
    struct Later {
        bool operator()(const Event& a, const Event& b) const {
            if (a.time != b.time) return a.time > b.time;
            return a.order > b.order;
        }
    };

    std::priority_queue<Event, std::vector<Event>, Later> heap_;
    std::uint64_t next_ = 0;
};

} // namespace strobe::model
